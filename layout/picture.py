# Layout picture

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "integrator1.gds"
PNG = ROOT / "doc" / "integrator1_layout.png"

# Show the layers that tell the floor plan, lowest first
SHOWN = [
    ("nwell", 64, 20, "#c0c0ff"), ("diff", 65, 20, "#00a000"), ("tap", 65, 44, "#008080"),
    ("poly", 66, 20, "#e00000"), ("met1", 68, 20, "#4040ff"), ("met2", 69, 20, "#ff40ff"),
    ("met3", 70, 20, "#40c0c0"), ("capm", 89, 44, "#ffa000"), ("met4", 71, 20, "#808000"),
]


def main():
    if not GDS.exists():
        sys.exit(f"{GDS.relative_to(ROOT)} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(GDS), True)
    view.clear_layers()
    for name, layer, datatype, color in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # Write a picture small enough to keep in the repository
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 1200, 700)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
