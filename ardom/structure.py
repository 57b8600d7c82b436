"""Structural check of the read port's netlist: every dynamic gate input must be low for all of precharge."""

import argparse
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from ardom import liberty

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBERTY = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
OUR_LIBERTY = ROOT / "lib" / "ardom_tt_1p20V_25C.lib"

CLOCK_PORT = "clk"
GATE_INPUTS = [f"A{index}" for index in range(16)]

# kit function by master name, so resized and inserted cells are still recognised
KINDS = {
    "and2": re.compile(r"sg13g2_and2_\d+"),
    "or2": re.compile(r"sg13g2_or2_\d+"),
    "buf": re.compile(r"sg13g2_buf_\d+"),
    "delay": re.compile(r"sg13g2_dlygate\w+"),
    "inv": re.compile(r"sg13g2_inv_\d+"),
    "nor4": re.compile(r"sg13g2_nor4_\d+"),
    "nand4": re.compile(r"sg13g2_nand4_\d+"),
    "gate": re.compile(r"ardom_or16_(?:footed|diode|lowswing)_\d+"),
}
SEQUENTIAL_GROUPS = {"ff", "latch", "ff_bank", "latch_bank", "statetable"}


class StructureError(Exception):
    pass


def kind_of(master):
    for kind, pattern in KINDS.items():
        if pattern.fullmatch(master):
            return kind
    return None


# Liberty pin directions

@dataclass
class Cell:
    pins: dict = field(default_factory=dict)
    sequential: bool = False

    @property
    def inputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "input"]


def read_liberty(path, cells=None):
    """Pin directions and sequential flag of every cell in a Liberty file, added to cells."""
    cells = {} if cells is None else cells
    try:
        library = liberty.read(Path(path))
    except liberty.LibertyError as error:
        raise StructureError(str(error)) from None
    found = library.get_groups("cell")
    if not found:
        raise StructureError(f"{path}: no cell")
    for group in found:
        cell = Cell(sequential=any(group.get_groups(kind) for kind in SEQUENTIAL_GROUPS))
        for pin in group.get_groups("pin"):
            direction = str(pin["direction"]).strip('"') if "direction" in pin else None
            for name in pin.args:
                cell.pins[str(name).strip('"')] = direction
        cells[str(group.args[0]).strip('"')] = cell
    return cells


# structural Verilog

VERILOG_TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<directive>`\w+[^\n]*)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ?_]+|\d+)
  | (?P<name>[A-Za-z_][\w$]*)
  | (?P<symbol>[()\[\]{},;.=:\#@<>!~&|^+\-*/%?])
""", re.VERBOSE | re.DOTALL)
SIMPLE_NAME = re.compile(r"[A-Za-z_][\w$]*")
IGNORED_DIRECTIVES = ("`timescale", "`default_nettype")
KEYWORDS = {"always", "initial", "reg", "integer", "real", "time", "parameter", "localparam", "genvar",
            "generate", "function", "task", "specify", "defparam", "supply0", "supply1", "tri"}
CONSTANTS = {"0": "'0", "1": "'1", "x": "'x", "z": "'z", "?": "'z"}


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Instance:
    name: str
    master: str
    pins: dict      # pin: bit, None when left open
    line: int


@dataclass
class Netlist:
    module: str
    ports: dict     # bit: direction
    instances: list
    aliases: list   # pairs of bits joined by assign


def tokenize(text, path):
    tokens, line, position = [], 1, 0
    while position < len(text):
        match = VERILOG_TOKEN.match(text, position)
        if match is None:
            raise StructureError(f"{path}:{line}: unexpected character {text[position]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "directive" and not value.startswith(IGNORED_DIRECTIVES):
            raise StructureError(f"{path}:{line}: unsupported directive {value.split()[0]}")
        if kind in ("name", "escaped", "number", "symbol"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


def _key(token):
    """Escaped names that are plain identifiers are the same net as the plain name."""
    if token.kind == "escaped":
        text = token.text[1:]
        return text if SIMPLE_NAME.fullmatch(text) else token.text
    return token.text


def _constant(text, path, line):
    if "'" not in text:
        width, digits, base = 32, text, "d"
    else:
        size, rest = text.split("'")
        rest = rest.lstrip("sS")
        width, base, digits = int(size) if size else 32, rest[0].lower(), rest[1:].replace("_", "").lower()
    if base == "d":
        if not digits.isdigit():
            raise StructureError(f"{path}:{line}: decimal constant {text} with x or z")
        bits = bin(int(digits))[2:]
    else:
        step = {"b": 1, "o": 3, "h": 4}[base]
        bits = ""
        for digit in digits:
            if digit in "xz?":
                bits += digit * step
            else:
                bits += bin(int(digit, 16))[2:].zfill(step)
    bits = bits[-width:].rjust(width, "0")
    return [CONSTANTS[bit] for bit in bits]


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.position = 0

    def peek(self, offset=0):
        index = self.position + offset
        return self.tokens[index] if index < len(self.tokens) else None

    def fail(self, message, token=None):
        token = token or self.peek() or (self.tokens[-1] if self.tokens else Token("", "", 1))
        raise StructureError(f"{self.path}:{token.line}: {message}")

    def take(self, text=None, kind=None):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of file")
        if (text is not None and token.text != text) or (kind is not None and token.kind not in kind):
            self.fail(f"expected {text or ' or '.join(kind)}, found {token.text!r}")
        self.position += 1
        return token

    def accept(self, text):
        token = self.peek()
        if token is not None and token.kind == "symbol" and token.text == text:
            self.position += 1
            return True
        return False

    def number(self):
        token = self.take(kind=("number",))
        if not token.text.isdigit():
            self.fail(f"expected a plain number, found {token.text!r}", token)
        return int(token.text)

    def range(self):
        if not self.accept("["):
            return None
        high = self.number()
        self.take(":")
        low = self.number()
        self.take("]")
        return high, low

    # expressions stay unresolved until every declaration is read
    def expression(self):
        token = self.peek()
        if token is not None and token.text == "{":
            self.take("{")
            parts = [self.expression()]
            while self.accept(","):
                parts.append(self.expression())
            self.take("}")
            return ("concat", parts, token.line)
        token = self.take(kind=("name", "escaped", "number"))
        if token.kind == "number":
            return ("const", _constant(token.text, self.path, token.line), token.line)
        select = None
        if self.accept("["):
            high = self.number()
            low = self.number() if self.accept(":") else high
            self.take("]")
            select = (high, low)
        return ("net", _key(token), select, token.line)

    def module(self):
        self.take("module")
        name = _key(self.take(kind=("name", "escaped")))
        if self.peek() is not None and self.peek().text == "#":
            self.fail("module parameters are not supported")
        ports, vectors, instances, assigns = {}, {}, [], []
        if self.accept("("):
            if not self.accept(")"):
                while True:
                    token = self.peek()
                    if token is not None and token.text in ("input", "output", "inout"):
                        self.declaration(ports, vectors, assigns, ansi=True)
                    else:
                        self.take(kind=("name", "escaped"))
                    if not self.accept(","):
                        break
                self.take(")")
        self.take(";")

        while True:
            token = self.peek()
            if token is None:
                self.fail(f"module {name} has no endmodule")
            if token.text == "endmodule":
                self.position += 1
                break
            if token.text in ("input", "output", "inout", "wire"):
                self.declaration(ports, vectors, assigns)
                self.take(";")
            elif token.text == "assign":
                self.take("assign")
                while True:
                    target = self.expression()
                    self.take("=")
                    assigns.append((target, self.expression()))
                    if not self.accept(","):
                        break
                self.take(";")
            elif token.kind in ("name", "escaped") and token.text not in KEYWORDS and self.peek(1) is not None \
                    and self.peek(1).kind in ("name", "escaped"):
                instances.append(self.instance())
            else:
                self.fail(f"unparsed statement starting {token.text!r}")
        return name, ports, vectors, instances, assigns

    def declaration(self, ports, vectors, assigns, ansi=False):
        direction = self.take().text
        if direction != "wire":
            self.accept_word("wire")
        if self.peek() is not None and self.peek().text == "reg":
            self.fail("unparsed statement: reg is not structural")
        span = self.range()
        while True:
            token = self.take(kind=("name", "escaped"))
            name = _key(token)
            if span is not None:
                vectors[name] = span
            if direction != "wire":
                ports[name] = direction
            elif self.accept("="):
                assigns.append((("net", name, None, token.line), self.expression()))
            # in an ANSI header the next comma may open another declaration
            following = self.peek(1)
            if ansi and following is not None and following.text in ("input", "output", "inout"):
                break
            if not self.accept(","):
                break

    def accept_word(self, word):
        token = self.peek()
        if token is not None and token.kind == "name" and token.text == word:
            self.position += 1

    def instance(self):
        master = _key(self.take())
        if self.peek().text == "#":
            self.fail(f"parameters on {master} are not supported")
        name_token = self.take(kind=("name", "escaped"))
        if self.peek() is not None and self.peek().text == "[":
            self.fail("instance arrays are not supported")
        self.take("(")
        pins = {}
        if not self.accept(")"):
            while True:
                if not self.accept("."):
                    self.fail(f"{name_token.text}: connections must be by name")
                pin = _key(self.take(kind=("name", "escaped")))
                self.take("(")
                pins[pin] = None if self.accept(")") else self.expression()
                if pins[pin] is not None:
                    self.take(")")
                if not self.accept(","):
                    break
            self.take(")")
        self.take(";")
        return _key(name_token), master, pins, name_token.line


def read_netlist(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StructureError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None
    parser = Parser(tokenize(text, path), path)
    modules = []
    while parser.peek() is not None:
        modules.append(parser.module())
    if not modules:
        raise StructureError(f"{path}: no module")
    if len(modules) > 1:
        raise StructureError(f"{path}: {len(modules)} modules, the check needs one flat module")
    name, ports, vectors, raw_instances, assigns = modules[0]

    def bits(expression):
        if expression[0] == "const":
            return expression[1]
        if expression[0] == "concat":
            return [bit for part in expression[1] for bit in bits(part)]
        _, net, select, line = expression
        span = vectors.get(net)
        if span is None:
            if select is not None:
                raise StructureError(f"{path}:{line}: bit select on scalar {net}")
            return [net]
        high, low = span
        chosen = select or span
        step = 1 if chosen[0] < chosen[1] else -1
        indices = range(chosen[0], chosen[1] + step, step)
        inside = range(min(span), max(span) + 1)
        if any(index not in inside for index in indices):
            raise StructureError(f"{path}:{line}: {net}[{chosen[0]}] outside [{high}:{low}]")
        return [f"{net}[{index}]" for index in indices]

    def fit(expression, width, what, line):
        found = bits(expression)
        if expression[0] == "const":
            return (["'0"] * width + found)[-width:]
        if len(found) != width:
            raise StructureError(f"{path}:{line}: {what} is {width} bit(s) wide, connected to {len(found)}")
        return found

    port_bits = {}
    for net, direction in ports.items():
        for bit in bits(("net", net, None, 0)):
            port_bits[bit] = direction

    instances = []
    for instance_name, master, pins, line in raw_instances:
        connected = {}
        for pin, expression in pins.items():
            connected[pin] = None if expression is None else fit(expression, 1, f"{instance_name}.{pin}", line)[0]
        instances.append(Instance(instance_name, master, connected, line))

    aliases = []
    for target, source in assigns:
        line = target[-1]
        target_bits = bits(target)
        if any(bit.startswith("'") for bit in target_bits):
            raise StructureError(f"{path}:{line}: assignment to a constant")
        aliases += zip(target_bits, fit(source, len(target_bits), "assignment", line))
    return Netlist(name, port_bits, instances, aliases)


# connectivity and tracing

@dataclass
class Driver:
    kind: str                   # port, const, cell, none, several
    bit: str = None
    instance: Instance = None
    pin: str = None
    others: list = None

    def describe(self):
        if self.kind == "port":
            return f"port {self.bit}"
        if self.kind == "const":
            return f"constant {self.bit[1:]}"
        if self.kind == "cell":
            return f"{self.instance.name} ({self.instance.master} {self.pin})"
        if self.kind == "several":
            return "several drivers: " + ", ".join(other.describe() for other in self.others)
        return "nothing (floating)"


@dataclass
class Trace:
    driver: Driver
    chain: list                 # buffers, delay cells and inverter pairs passed, nearest first

    def describe(self):
        text = self.driver.describe()
        named = [f"{cell.name} ({cell.master})" for cell in self.chain]
        if len(named) > 3:
            text += f" through {len(named)} cells, {named[0]} back to {named[-1]}"
        elif named:
            text += " through " + ", ".join(named)
        return text


@dataclass
class Finding:
    instance: Instance
    pin: str
    reason: str
    trace: Trace = None

    def line(self):
        text = f"{self.instance.name} {self.pin}: {self.reason}"
        if self.trace is not None:
            text += f"; driver {self.trace.describe()}"
        return text


class Design:
    def __init__(self, netlist, cells):
        self.netlist = netlist
        self.cells = cells
        self.parent = {}
        self.derived = {}
        for first, second in netlist.aliases:
            self.parent[self.root(first)] = self.root(second)

        drivers = defaultdict(list)
        for bit, direction in netlist.ports.items():
            if direction in ("input", "inout"):
                drivers[self.root(bit)].append(Driver("port", bit))
        for constant in ("'0", "'1", "'x"):
            drivers[self.root(constant)].append(Driver("const", constant))
        for instance in netlist.instances:
            cell = cells.get(instance.master)
            if cell is None:
                if any(bit is not None for bit in instance.pins.values()):
                    raise StructureError(f"{instance.name}: cell {instance.master} is in no Liberty file")
                continue
            for pin, bit in instance.pins.items():
                if pin not in cell.pins:
                    raise StructureError(f"{instance.name}: {instance.master} has no pin {pin} in Liberty")
                if bit is not None and cell.pins[pin] in ("output", "inout"):
                    drivers[self.root(bit)].append(Driver("cell", bit, instance, pin))
        self.drivers = drivers

    def root(self, bit):
        while self.parent.get(bit, bit) != bit:
            self.parent[bit] = self.parent.get(self.parent[bit], self.parent[bit])
            bit = self.parent[bit]
        return bit

    def driver(self, bit):
        if bit is None:
            return Driver("none")
        found = self.drivers.get(self.root(bit), [])
        if not found:
            return Driver("none", bit)
        if len(found) > 1:
            return Driver("several", bit, others=found)
        return found[0]

    def kind(self, driver):
        return kind_of(driver.instance.master) if driver.kind == "cell" else None

    def inputs(self, instance):
        return [instance.pins.get(pin) for pin in self.cells[instance.master].inputs]

    def follow(self, bit):
        """The driver of bit past any non-inverting buffer, delay cell or pair of inverters."""
        chain, seen = [], set()
        while True:
            driver = self.driver(bit)
            kind = self.kind(driver)
            if kind not in ("buf", "delay", "inv") or self.root(bit) in seen:
                return Trace(driver, chain)
            seen.add(self.root(bit))
            source = self.inputs(driver.instance)[0]
            if kind == "inv":
                before = self.driver(source)
                if self.kind(before) != "inv":
                    return Trace(driver, chain)
                chain += [driver.instance, before.instance]
                bit = self.inputs(before.instance)[0]
            else:
                chain.append(driver.instance)
                bit = source
            if bit is None:
                return Trace(Driver("none"), chain)

    def is_clock(self, trace):
        return trace.driver.kind == "port" and trace.driver.bit == CLOCK_PORT

    def clock_derived(self, bit):
        """True when clk reaches bit through combinational cells, flops cutting the cone."""
        if bit is None:
            return False
        start = self.root(bit)
        if start in self.derived:
            return self.derived[start]
        pending, seen, found = [bit], set(), False
        while pending and not found:
            current = pending.pop()
            if self.root(current) in seen:
                continue
            seen.add(self.root(current))
            for driver in self.drivers.get(self.root(current), []):
                if driver.kind == "port" and driver.bit == CLOCK_PORT:
                    found = True
                elif driver.kind == "cell" and not self.cells[driver.instance.master].sequential:
                    pending += [source for source in self.inputs(driver.instance) if source is not None]
        self.derived[start] = found
        return found

    def is_wordline_clock(self, trace):
        """clk through buffers, or clk ANDed with itself through buffers, which rises late and falls
        with clk."""
        if self.is_clock(trace):
            return bool(trace.chain)
        if self.kind(trace.driver) != "and2":
            return False
        sides = [self.follow(bit) for bit in self.inputs(trace.driver.instance)]
        return all(self.is_clock(side) for side in sides) and len({len(side.chain) for side in sides}) == 2

    def wordline_fault(self, instance):
        """None when the AND takes a delayed clk on one input and no clock on the other."""
        sources = self.inputs(instance)
        traces = [self.follow(bit) for bit in sources]
        delayed = [index for index, trace in enumerate(traces) if self.is_wordline_clock(trace)]
        if not delayed:
            if any(self.is_clock(trace) for trace in traces):
                return f"wordline AND {instance.name} takes clk with no delay"
            return f"AND {instance.name} has no delayed clock input"
        others = [bit for index, bit in enumerate(sources) if index != delayed[0]]
        if any(self.clock_derived(bit) for bit in others):
            return f"wordline AND {instance.name} has a clock-derived select input"
        return None

    def input_fault(self, bit):
        """(reason, trace) for a gate input not fed by a data AND of a clocked wordline, else None."""
        if bit is None:
            return "not connected", None
        trace = self.follow(bit)
        if self.kind(trace.driver) != "and2":
            return "not driven by an AND2", trace
        data = trace.driver.instance
        if self.wordline_fault(data) is None:
            return "driven by a wordline with no data AND between", trace
        reasons = []
        for source in self.inputs(data):
            before = self.follow(source)
            if self.kind(before.driver) == "and2":
                fault = self.wordline_fault(before.driver.instance)
                if fault is None:
                    return None
                reasons.append(fault)
        if not reasons:
            inputs = ", ".join(self.follow(source).describe() for source in self.inputs(data))
            reasons.append(f"data AND {data.name} has no wordline input (inputs from {inputs})")
        return "; ".join(reasons), trace

    def clock_fault(self, bit):
        """(reason, trace) for a gate CLK not on clk ORed with its own delay, else None."""
        if bit is None:
            return "not connected", None
        trace = self.follow(bit)
        if self.is_clock(trace):
            return "on clk, not on clkg", trace
        if self.kind(trace.driver) != "or2":
            return "not driven by an OR2", trace
        inputs = [self.follow(source) for source in self.inputs(trace.driver.instance)]
        direct = [item for item in inputs
                  if self.is_clock(item) and not any(kind_of(cell.master) == "delay" for cell in item.chain)]
        delayed = [item for item in inputs
                   if self.is_clock(item) and any(kind_of(cell.master) == "delay" for cell in item.chain)]
        if len(inputs) != 2 or len(direct) != 1 or len(delayed) != 1:
            described = ", ".join(item.describe() for item in inputs)
            return f"OR {trace.driver.instance.name} is not clk ORed with a delay cell on clk ({described})", trace
        return None

    def kit_tree(self):
        """The nor4 cells under a nand4 whose every input comes from a nor4."""
        found = []
        for instance in self.netlist.instances:
            if kind_of(instance.master) != "nand4":
                continue
            traces = [self.follow(bit) for bit in self.inputs(instance)]
            if traces and all(self.kind(trace.driver) == "nor4" for trace in traces):
                found += [trace.driver.instance for trace in traces]
        return found


@dataclass
class Report:
    lines: list
    passed: bool


def check(design):
    if CLOCK_PORT not in design.netlist.ports or design.netlist.ports[CLOCK_PORT] != "input":
        raise StructureError(f"module {design.netlist.module} has no input port {CLOCK_PORT}")
    gates = [instance for instance in design.netlist.instances if kind_of(instance.master) == "gate"]
    if not gates:
        raise StructureError(f"no dynamic gate in module {design.netlist.module}")

    # dynamic gates
    input_findings, clock_findings = [], []
    for gate in gates:
        for pin in GATE_INPUTS:
            fault = design.input_fault(gate.pins.get(pin))
            if fault is not None:
                input_findings.append(Finding(gate, pin, *fault))
        fault = design.clock_fault(gate.pins.get("CLK"))
        if fault is not None:
            clock_findings.append(Finding(gate, "CLK", *fault))
    lines = [finding.line() for finding in input_findings + clock_findings]

    # kit tree, reported only
    tree = design.kit_tree()
    tree_findings = []
    for cell in tree:
        for pin, bit in zip(design.cells[cell.master].inputs, design.inputs(cell)):
            fault = design.input_fault(bit)
            if fault is not None:
                tree_findings.append(Finding(cell, pin, *fault))
    lines += [f"info: {finding.line()}" for finding in tree_findings]
    tree_inputs = sum(len(design.inputs(cell)) for cell in tree)
    if not tree:
        lines.append("kit tree (informational, does not affect the result): no nand4 of nor4 cells found")
    elif tree_findings:
        lines.append(f"kit tree (informational, does not affect the result): FAIL, {len(tree_findings)} of "
                     f"{tree_inputs} nor4 inputs")
    else:
        lines.append(f"kit tree (informational, does not affect the result): PASS, {len(tree)} nor4 cells, "
                     f"{tree_inputs} inputs")

    # summary
    total = len(gates) * len(GATE_INPUTS)
    passed = not input_findings and not clock_findings
    if passed:
        lines.append(f"structure: PASS, {len(gates)} gate{'s' * (len(gates) != 1)}, {total} inputs")
    else:
        summary = f"structure: FAIL, {len(input_findings)} of {total} inputs"
        if clock_findings:
            summary += f", {len(clock_findings)} of {len(gates)} CLK pins"
        lines.append(summary)
    return Report(lines, passed)


def default_liberty():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise StructureError("FLOW_HOME is not set, so the kit Liberty file is unknown: give --liberty")
    return [Path(flow) / KIT_LIBERTY, OUR_LIBERTY]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ardom.structure",
                                     description="check that every dynamic gate input is low during precharge")
    parser.add_argument("netlist")
    parser.add_argument("--liberty", action="append", metavar="FILE",
                        help="Liberty file for pin directions, repeatable (default: the kit's typical and ours)")
    args = parser.parse_args(argv)

    try:
        cells = {}
        for path in args.liberty or default_liberty():
            read_liberty(path, cells)
        report = check(Design(read_netlist(args.netlist), cells))
    except StructureError as error:
        print(f"structure: FAIL, {error}")
        return 1

    for line in report.lines:
        print(line)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
