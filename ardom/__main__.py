import argparse
import sys

from .kit import KitError
from .views import write_views


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ardom", description="Wide dynamic OR gates for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    views = commands.add_parser("views", help="write schematics, GDS and LEF into a build folder")
    views.add_argument("--out", default="build")
    views.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    try:
        if args.command == "views":
            for name, cell in write_views(args.out, names=args.cells or None).items():
                print(f"{name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um, "
                      f"{cell.area_um2:.2f} um2")
    except (KitError, ValueError) as error:
        print(f"ardom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
