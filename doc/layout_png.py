# ----------------------------------------------------------------------------
# layout_png.py   Layout figures of the drawn blocks
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT    = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "doc" / "figures"
WIDTH   = 900

# layer, datatype, fill colour, name
LAYERS = (
    (64, 20, 0xb0b0b0, "nwell"),
    (65, 20, 0x30a030, "diffusion"),
    (66, 20, 0xd03030, "poly"),
    (67, 20, 0x8050c0, "li1"),
    (68, 20, 0x3070e0, "met1"),
    (69, 20, 0xe0a020, "met2"),
    (70, 20, 0x20b0b0, "met3"),
    (71, 20, 0xe040e0, "met4"),
    (89, 44, 0x404040, "mim"),
)


def draw(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.exists():
        sys.exit(f"layout_png.py: {gds} is missing, run make layout")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.box()
    height = round(WIDTH * box.height() / box.width())
    target = FIGURES / f"{cell}_layout.png"
    view.save_image(str(target), WIDTH, height)
    print(f"{target.relative_to(ROOT)}: {target.stat().st_size // 1024} kB")


for cell in sys.argv[1:] or ("bias_tuned", "opamp", "bias_fixed", "vcm_gen", "trim_driver",
                            "input_bank", "test_switch", "capbank_i1", "capbank_i2",
                            "capbank_i3", "gain_slice"):
    draw(cell)
