import argparse
import sys
from pathlib import Path

from .characterize import CharacterizeError
from .kit import KitError
from .liberty import LibertyError
from .spice import SpiceError
from .views import write_models, write_views


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ardom", description="Wide dynamic OR gates for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    views = commands.add_parser("views", help="write schematics, GDS and LEF into a build folder")
    views.add_argument("--out", default="build")
    views.add_argument("cells", nargs="*")
    models = commands.add_parser("characterize", help="write Liberty and Verilog from the extracted netlists")
    models.add_argument("--out", default="build")
    models.add_argument("--netlists", default="build/extracted")
    models.add_argument("--corners", nargs="+", default=["tt", "ss"])
    models.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: every core)")
    models.add_argument("--record", default="runs/characterize.csv")
    models.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    try:
        if args.command == "views":
            for name, cell in write_views(args.out, names=args.cells or None).items():
                print(f"{name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um, "
                      f"{cell.area_um2:.2f} um2")
        elif args.command == "characterize":
            write_models(args.out, Path(args.netlists), args.corners, args.record,
                         names=args.cells or None, jobs=args.jobs)
    except (KitError, ValueError, CharacterizeError, SpiceError, LibertyError) as error:
        print(f"ardom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
