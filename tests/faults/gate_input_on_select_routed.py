# Deliberate test bug, for the fault check only: never run it on the product.
# It rewires the routed netlist build/block/6_final.v so that the footed gate u_or0 takes on A5
# the select that feeds the wordline AND u_wl5, in place of its own gate-input AND. The select is
# registered on the falling edge, so A5 stays high through the precharge of every read of word 5.
# The layout is left as routed; only the netlist that the read-back simulation reads is changed.
import re
import sys
from pathlib import Path

path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/block/6_final.v")
text = path.read_text()

select = re.search(r"\bu_wl5 \(\.A\(([^)]*?)\s*\)", text)
gate = re.search(r"(\bu_or0 \((?:[^;]*?))\.A5\(([^)]*?)\s*\)", text, re.S)
if not select or not gate:
    sys.exit(f"{path}: u_wl5's A or u_or0's A5 not found")

start, end = gate.span(2)
path.write_text(text[:start] + select.group(1).strip() + " " + text[end:])
print(f"u_or0 A5: {gate.group(2).strip()} -> {select.group(1).strip()}")
