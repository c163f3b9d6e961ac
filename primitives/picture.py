"""Pictures of the reference instances, drawn from their GDS."""

import pathlib
import sys

import pya

REFERENCES = [
    "ccpair_n_w3_l1_f4_r2",
    "mirror_n_w1_l8_r1x1_c",
    "mirror_n_w1_l8_r1x1_c_rows4",
    "actres_w1_l8_f1",
    "tgate_n2_p4_l0p15_f22x22",
    "mimarray_u5_r2x1",
    "ring_p_w0p5_6x4_fet_w1_l0p5",
]

root = pathlib.Path(__file__).resolve().parent.parent
gds_folder = root / "build" / "gds"
picture_folder = root / "doc" / "pictures"
picture_folder.mkdir(parents=True, exist_ok=True)

for cell in REFERENCES:
    gds = gds_folder / f"{cell}.gds"
    if not gds.exists():
        sys.exit(f"picture: {gds} is missing; run make first")
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    png = picture_folder / f"{cell}.png"
    view.save_image(str(png), 900, 700)
    print(f"picture: {png.relative_to(root)}")
