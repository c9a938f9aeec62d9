import sys
from pathlib import Path

import klayout.lay as lay

# Drawing order, lowest layers first. The array plot keeps metal3 under its
# lines, and its metal2 over the capm plates so that the bottom lines show,
# although it lies below them.
LAYERS = {
    "dac_array": [
        ("70/20", 0x9ab973, "metal3", 1),
        ("89/44", 0xf0c08a, "capm", 0),
        ("69/20", 0x2f6f9f, "metal2", 0),
        ("71/20", 0x8e44ad, "metal4", 0),
    ],
    "devices": [
        ("64/20", 0xe8e8d0, "nwell", 1),
        ("65/20", 0x6fae5a, "diffusion", 0),
        ("66/20", 0xc0392b, "poly", 0),
        ("67/20", 0x8e8ed8, "li", 1),
        ("68/20", 0x2f6f9f, "metal1", 1),
        ("69/20", 0xd08a2f, "metal2", 1),
        ("70/20", 0x9ab973, "metal3", 1),
        ("89/44", 0xf0c08a, "capm", 1),
        ("71/20", 0x8e44ad, "metal4", 1),
    ],
}
LABELS = ["67/5", "68/5", "69/5", "70/5", "71/5"]


def main(cell, size=(900, 500)):
    gds = Path(f"build/gds/{cell}.gds")
    figure = Path(f"doc/{cell}.png")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "1.2")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), False)
    view.clear_layers()
    layers = LAYERS.get(cell, LAYERS["devices"]) + [(source, 0x000000, "labels", 1) for source in LABELS]
    for source, colour, name, pattern in layers:
        layer = lay.LayerProperties()
        layer.source = f"{source}@{index + 1}"
        layer.name = name
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = pattern
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(figure), *size)
    print(f"wrote {figure}: {figure.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1])
