// Reset test of the SAR controller that fails on any unknown output.
`timescale 1ps/1ps

module reset_test;

  localparam int HALF_PERIOD = 4808;
  localparam int EDGES       = 400;
  localparam int WIDTH       = 52;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        comp;
  logic        sample, sample_cal, cal_en, latch_en, quiet;
  logic [13:0] lower_p, lower_n;
  logic [5:0]  trim;
  logic [9:0]  code;
  logic        valid, cal_done, cal_fault;
  logic [15:0] lfsr;

  sar_controller dut (
    .clk, .rst_n, .comp, .sample, .sample_cal, .cal_en, .latch_en, .quiet,
    .lower_p, .lower_n, .trim, .code, .valid, .cal_done, .cal_fault
  );

  always #HALF_PERIOD clk = ~clk;

  // CHECK
  logic [WIDTH-1:0] outputs, unknown;
  int               count;
  int               reset_errors = 0;

  assign outputs = {sample, sample_cal, cal_en, latch_en, quiet, lower_p, lower_n,
                    trim, code, valid, cal_done, cal_fault};

  task automatic check();
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  // comp changes between controller edges from a fixed-seed LFSR
  always @(negedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    comp <= lfsr[0];
  end

  initial begin
    unknown = '0;
    lfsr    = 16'hace1;
    comp    = 1'b0;
    rst_n   = 1'b1;
    #1 rst_n = 1'b0;
    #1 check();

    // reset values
    if ({sample, sample_cal, cal_en, latch_en, quiet, lower_p, lower_n, trim, code, valid,
         cal_done, cal_fault} !== {5'b01101, 28'd0, 6'd32, 10'd0, 3'd0}) begin
      $display("outputs in reset differ from their reset values");
      reset_errors++;
    end

    repeat (4) @(posedge clk) check();
    @(negedge clk) rst_n = 1'b1;
    repeat (EDGES) begin
      @(negedge clk);
      check();
    end

    count = 0;
    for (int i = 0; i < WIDTH; i++) if (unknown[i]) count++;
    $display("reset_value_errors = %0d", reset_errors);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
