"""Draw the RASLO analog cells from the kit's PCells into GDS files."""

import argparse
import importlib
import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

CELLS = ("bandgap_core", "ref_filter")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="where the GDS files go")
    parser.add_argument("cells", nargs="*", default=CELLS, help="cells to draw")
    arguments = parser.parse_args(argv)
    arguments.folder.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        if name not in CELLS:
            parser.error(f"no drawing for {name}")
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        importlib.import_module(f"layout.{name}").draw(layout)

        # no time stamps, so that the same drawing gives the same file
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(str(arguments.folder / f"{name}.gds"), options)
    return 0


if __name__ == "__main__":
    sys.exit(main())
