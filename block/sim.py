#!/usr/bin/env python3
"""Read-back simulation of ardom_rf16x4 on a gate-level netlist, with delays from OpenSTA's SDF."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

BLOCK = Path(__file__).resolve().parent
ROOT = BLOCK.parent
TOP = "ardom_rf16x4"
BENCH = BLOCK / "tb_rf16x4.v"
WORDS = 16

# kit and ARDOM Liberty of each corner
CORNERS = {
    "tt": ("sg13g2_stdcell_typ_1p20V_25C.lib", "ardom_tt_1p20V_25C.lib"),
    "ss": ("sg13g2_stdcell_slow_1p08V_125C.lib", "ardom_ss_1p08V_125C.lib"),
}

PASS_LINE = re.compile(r"^read-back: PASS, (\d+) words$")
FAIL_LINE = re.compile(r"^read-back: FAIL, (\d+) errors$")


class SimError(Exception):
    pass


def sdc_timing(path):
    """Clock period and the input and output delays of an SDC, in ns."""
    text = Path(path).read_text()
    variables = dict(re.findall(r"^\s*set\s+(\w+)\s+(\S+)\s*$", text, re.MULTILINE))

    # OpenROAD's write_sdc gives every port a line of its own, so equal values may repeat
    def value(command, pattern):
        numbers = set()
        for word in re.findall(rf"^\s*{command}\b.*?{pattern}", text, re.MULTILINE):
            if word.startswith("$"):
                word = variables.get(word[1:], word)
            try:
                numbers.add(float(word))
            except ValueError:
                raise SimError(f"{path}: {command} has no number: {word}") from None
        if len(numbers) != 1:
            raise SimError(f"{path}: expected one value of {command}, found {len(numbers)}")
        return numbers.pop()

    return (value("create_clock", r"-period\s+(\S+)"), value("set_input_delay", r"\s(\S+)"),
            value("set_output_delay", r"\s(\S+)"))


def verdict(output):
    """(passed, summary) from the testbench's printout. Only a pass line with every word passes."""
    passes, fails = [], []
    for line in output.splitlines():
        line = line.strip()
        if found := PASS_LINE.match(line):
            passes.append(int(found.group(1)))
        elif found := FAIL_LINE.match(line):
            fails.append(int(found.group(1)))
    if fails:
        return False, f"the testbench failed with {fails[-1]} errors"
    if len(passes) != 1:
        return False, "the testbench printed no pass line" if not passes else "the testbench passed twice"
    if passes[0] != WORDS:
        return False, f"the testbench read {passes[0]} words, not {WORDS}"
    if "SDF ERROR" in output:
        return False, "the SDF did not annotate"
    return True, f"{WORDS} words read back"


def run(command, log, cwd=None):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise SimError(f"{command[0]} failed (exit {result.returncode}), see {log}:\n{tail}")
    return result.stdout + result.stderr


def write_sdf(netlist, corner, platform, sdc, spef, out):
    kit_lib, ardom_lib = CORNERS[corner]
    sdf = out / f"{TOP}.sdf"
    lines = [f"read_liberty {platform / 'lib' / kit_lib}",
             f"read_liberty {ROOT / 'lib' / ardom_lib}",
             f"read_verilog {netlist}",
             f"link_design {TOP}",
             f"read_sdc {sdc}"]
    if spef:
        lines.append(f"read_spef {spef}")
    # Icarus takes the typical value of a triple and would skip an empty one, leaving the
    # models' own delays in place, so the typical value must be written.
    lines += [f"write_sdf -include_typ -no_timestamp -no_version {sdf}", "exit"]
    script = out / "sdf.tcl"
    script.write_text("\n".join(lines) + "\n")
    output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], out / "sta.log")
    if not sdf.is_file() or re.search(r"^(Error|\[ERROR)", output, re.MULTILINE):
        raise SimError(f"OpenSTA wrote no SDF, see {out / 'sta.log'}")
    return sdf


def icarus_sdf(sdf, out):
    """A copy of the SDF that Icarus reads whole."""
    text = sdf.read_text()

    # The header's triples keep an empty typical value even with -include_typ.
    text = re.sub(r"(-?[0-9.]+)::(-?[0-9.]+)", r"\1:\2:\2", text)

    # Icarus's COND grammar lacks the bitwise operators that OpenSTA writes, and one such line
    # stops the parse, dropping every delay after it. Icarus ignores COND paths anyway, and the
    # unconditional path of the same pins is annotated.
    text = re.sub(r"^(\s*\(COND .*)$", lambda line: re.sub(r"(?<![&|])([&|])(?![&|])", r"\1\1", line.group(1)),
                  text, flags=re.MULTILINE)

    # Icarus annotates only the first wire from a bit of a vector input port and refuses the rest.
    # These wires end on the write and address registers, whose timing the SDC's input delay
    # covers, so they are left out.
    text = re.sub(r"^\s*\(INTERCONNECT [^\s/]+\[[0-9]+\] .*\n", "", text, flags=re.MULTILINE)
    copy = out / f"{TOP}_icarus.sdf"
    copy.write_text(text)
    return copy


def simulate(netlist, sdf, platform, sdc, out):
    period, input_delay, output_delay = sdc_timing(sdc)
    compiled = out / "tb.vvp"
    command = ["iverilog", "-gspecify", "-ginterconnect", "-o", str(compiled), "-s", "tb_rf16x4",
               f"-DPERIOD_NS={period}", f"-DINPUT_DELAY_NS={input_delay}",
               f"-DOUTPUT_DELAY_NS={output_delay}", f'-DSDF_FILE="{sdf}"',
               str(BENCH), str(netlist), str(platform / "verilog" / "sg13g2_stdcell.v")]
    command += [str(path) for path in sorted((ROOT / "verilog").glob("*.v"))]
    run(command, out / "iverilog.log")
    return run(["vvp", "-n", str(compiled)], out / "vvp.log", cwd=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"read-back simulation of {TOP} with SDF delays")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--corner", choices=list(CORNERS), default="tt")
    parser.add_argument("--out", type=Path, default=Path("build/block/sim_tt"))
    parser.add_argument("--spef", type=Path, help="parasitics of the routed netlist")
    parser.add_argument("--sdc", type=Path, default=BLOCK / "constraint.sdc")
    parser.add_argument("--platform", type=Path,
                        help="the kit's ORFS platform (default: $FLOW_HOME/platforms/ihp-sg13g2)")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        platform = args.platform
        if platform is None:
            if "FLOW_HOME" not in os.environ:
                raise SimError("FLOW_HOME is not set; give --platform")
            platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
        for path in (args.netlist, args.sdc, args.spef):
            if path is not None and not path.is_file():
                raise SimError(f"{path} does not exist")
        out = args.out.resolve()
        out.mkdir(parents=True, exist_ok=True)
        netlist = args.netlist.resolve()
        spef = args.spef.resolve() if args.spef else None
        sdf = write_sdf(netlist, args.corner, platform.resolve(), args.sdc.resolve(), spef, out)
        output = simulate(netlist, icarus_sdf(sdf, out), platform.resolve(), args.sdc.resolve(), out)
    except SimError as error:
        print(f"sim: {error}", file=sys.stderr)
        return 1

    errors = [line for line in output.splitlines() if line.startswith("SDF ERROR")]
    for line in errors[:5]:
        print(line)
    if len(errors) > 5:
        print(f"... {len(errors)} SDF errors in all, see {out / 'vvp.log'}")
    for line in output.splitlines():
        if line.startswith(("mismatch", "read-back:")):
            print(line)
    passed, summary = verdict(output)
    print(f"sim: {'pass' if passed else 'FAIL'}, {summary}, {args.corner}, "
          f"{time.monotonic() - start:.1f} s")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
