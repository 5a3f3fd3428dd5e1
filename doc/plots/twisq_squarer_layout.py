"""Draw the squarer core's layout as a small PNG.

Run after `make layout`: python3 doc/plots/twisq_squarer_layout.py [GDS]
It writes doc/plots/twisq_squarer_layout.png next to this file.
"""

import sys
from pathlib import Path

import klayout.lay as lay


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/twisq_squarer.gds"
    if not Path(gds).is_file():
        sys.exit(f"no layout at {gds}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(Path(__file__).with_suffix(".png")), 640, 800)


if __name__ == "__main__":
    main()
