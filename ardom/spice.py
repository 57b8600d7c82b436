"""ngspice runs in folders of their own, with the kit's models and one thread each."""

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
MODELS = "libs.tech/ngspice/models"

# a figure line of our decks: name = value
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# lines of ngspice's output that void a run
FAILURES = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"\bfailed\b", re.IGNORECASE),
    re.compile(r"\bno such vector\b", re.IGNORECASE),
    re.compile(r"\bout of interval\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"\bignored\b", re.IGNORECASE),
)


class SpiceError(RuntimeError):
    pass


def kit_path():
    if "PDK_ROOT" not in os.environ:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / KIT
    if not (path / SPICEINIT).is_file():
        raise SpiceError(f"the kit's {SPICEINIT} is missing under {path}")
    return path


def model_lines(corner_process):
    """The kit's lv MOS corner, by absolute path."""
    models = kit_path() / MODELS
    return [f".lib {models / 'cornerMOSlv.lib'} mos_{corner_process}"]


def parse(text, deck, expect=()):
    """Figures printed as name = value; any error line, garbled value or missing name is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        for failure in FAILURES:
            if failure.search(line):
                raise SpiceError(f"{deck}: ngspice reported a failure at output line {number}: {line.strip()}")
        match = FIGURE.match(line)
        if not match or match.group(1).startswith("_"):
            continue
        name, value = match.groups()
        words = value.split()
        if len(words) > 1 and all(NUMBER.match(word) or "=" in word for word in words[1:]):
            # a measure's own report, which repeats its trigger and target times
            continue
        if name in expect or not expect:
            if not NUMBER.match(value):
                raise SpiceError(f"{deck}: {name} is not a number at output line {number}: {line.strip()}")
            figures[name] = float(value)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"{deck}: no value printed for {', '.join(missing[:5])}"
                         + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return figures


def run(deck_text, folder, name, expect=()):
    """Write DECK into its own folder beside the kit's .spiceinit, run ngspice -b and parse its figures."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_path() / SPICEINIT, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0:
        lines = [line.strip() for line in output.splitlines() if line.strip()]
        errors = [line for line in lines if any(failure.search(line) for failure in FAILURES)]
        first = (errors or lines[-1:] or ["no output"])[0]
        raise SpiceError(f"{deck}: ngspice exited with status {result.returncode}: {first}")
    return parse(output, deck, expect)
