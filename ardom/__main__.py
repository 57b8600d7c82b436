import argparse
import subprocess
import sys
from pathlib import Path

from . import benches, crosscheck
from .benches import MeasureError
from .characterize import CharacterizeError
from .kit import KitError
from .liberty import LibertyError
from .spice import SpiceError
from .views import CELLS, gates, write_models, write_views


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["crosscheck"]:
        return crosscheck.main(argv[1:])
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
    measure = commands.add_parser("measure", help="delay, energy, standby, UNA and hold of the gates")
    measure.add_argument("--corner", action="append", choices=list(benches.CORNERS),
                         help="repeat for more corners (default: tt, ss and ff_hot)")
    measure.add_argument("--netlists", default="build/extracted")
    measure.add_argument("--out", default="build/measure", help="run folders")
    measure.add_argument("--record", help="default runs/measure.csv, or runs/measure_rc.csv with --parasitics rc")
    measure.add_argument("--kit", default="build/kit", help="the kit's extracted nor4 and nand4")
    measure.add_argument("--kit-record", default="runs/measure_kit.csv")
    measure.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: every core)")
    measure.add_argument("--parasitics", choices=["c", "rc"], default="c",
                         help="rc: extract with resistance into build/measure_rc and measure the delays there")
    measure.add_argument("cells", nargs="*", help="gates, and kit_or16_tree for the kit's tree (default: all)")
    commands.add_parser("crosscheck", add_help=False,
                        help="hold the figures of ardom measure against signoff's decks")
    args = parser.parse_args(argv)

    try:
        if args.command == "views":
            for name, cell in write_views(args.out, names=args.cells or None).items():
                print(f"{name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um, "
                      f"{cell.area_um2:.2f} um2")
        elif args.command == "characterize":
            write_models(args.out, Path(args.netlists), args.corners, args.record,
                         names=args.cells or None, jobs=args.jobs)
        elif args.command == "measure":
            run_measure(args)
    except (KitError, ValueError, CharacterizeError, SpiceError, LibertyError, MeasureError) as error:
        print(f"ardom: {error}", file=sys.stderr)
        return 1
    return 0


RC_FOLDER = Path("build/measure_rc")
RC_RECORD = "runs/measure_rc.csv"
CONFIG = "signoff/ardom.toml"


def run_measure(args):
    if args.parasitics == "rc":
        return run_measure_rc(args)
    corners = args.corner or list(benches.CORNERS)
    names = args.cells or list(CELLS) + [benches.KIT_TREE]
    chosen = gates(args.netlists, [name for name in names if name != benches.KIT_TREE])
    if chosen:
        rows, wall = benches.measure(chosen, corners, args.out, args.jobs)
        print(benches.table(rows))
        benches.write_record(args.record or "runs/measure.csv", rows,
                             f"ardom measure in {wall:.0f} s, on the netlists of signoff extract")
    if benches.KIT_TREE in names:
        rows, wall = benches.measure([benches.kit_tree(args.kit)], corners, args.out, args.jobs)
        print(benches.table(rows))
        benches.write_record(args.kit_record, rows, f"ardom measure {benches.KIT_TREE} in {wall:.0f} s, "
                             "on the kit cells' netlists of signoff extract")


def run_measure_rc(args):
    """The delays at tt and ss on netlists extracted with resistance, in a run folder of their own."""
    corners = args.corner or ["tt", "ss"]
    names = [name for name in args.cells or list(CELLS) if name != benches.KIT_TREE]
    netlists = RC_FOLDER / "extracted"
    extract = ["signoff", "extract", CONFIG, "-D", "parasitics=rc", "--out", str(RC_FOLDER / "log"),
               "--to", str(netlists)]
    try:
        status = subprocess.run(extract).returncode
    except OSError as error:
        raise benches.MeasureError(f"{' '.join(extract)} can't run ({error.strerror})") from None
    if status != 0:
        raise benches.MeasureError(f"{' '.join(extract)} exited with status {status}")
    chosen = gates(netlists, names)
    rows, wall = benches.measure(chosen, corners, RC_FOLDER / "runs", args.jobs, kinds=benches.DELAYS)
    print(benches.table(rows))
    benches.write_record(args.record or RC_RECORD, rows, f"ardom measure --parasitics rc in {wall:.0f} s, "
                         "on the netlists of signoff extract -D parasitics=rc")


if __name__ == "__main__":
    sys.exit(main())
