"""Sampling loop of each memory cell on the netlist that signoff hands over, opened at the memory gate.

sith_core joins each cell's gate switch to its memory gate inside the core,
so the bench works on a copy of the netlist in which the switch and dummy
terminals on GMA and GMB are moved to new ports GSA and GSB.
"""

import os
import re
import sys
from pathlib import Path

try:
    from . import model
except ImportError:
    import model

DECK = "bench/loop.spice"
GATES = {"GMA": "GSA", "GMB": "GSB"}
CELL_GATE_SIDE = 11  # the GS port of sith_cell, counted from its first port


class LoopError(Exception):
    pass


def open_gates(text):
    """The netlist with sith_core's switch-side terminals on each memory gate moved to a port of their own."""
    lines, inside, moved = [], False, {gate: 0 for gate in GATES}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "sith_core":
            ports = [word.lower() for word in words[2:]]
            if any(gate.lower() not in ports for gate in GATES):
                raise LoopError("sith_core has no GMA or GMB port")
            inside = True
            line = " ".join(words + list(GATES.values()))
        elif inside and words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0].lower() == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            subcircuit = nodes[-1].lower()
            if subcircuit == "sith_cell":
                # schematic: the cell's own GS port
                gate = nodes[CELL_GATE_SIDE]
                if gate in GATES:
                    words[1 + CELL_GATE_SIDE] = GATES[gate]
                    moved[gate] += 1
            elif re.search(r"[np]fet", subcircuit):
                # extracted: drain and source of the switches and dummies
                for index in (1, 3):
                    if words[index] in GATES and words[2] not in GATES:
                        moved[words[index]] += 1
                        words[index] = GATES[words[index]]
            line = " ".join(words)
        lines.append(line)
    if inside:
        raise LoopError("sith_core has no .ends")
    if not all(moved.values()):
        raise LoopError(f"no switch terminal found on {', '.join(gate for gate, count in moved.items() if not count)}")
    return "\n".join(lines) + "\n", moved


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("run through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST")
    folder = Path(os.environ["SIGNOFF_DIR"])
    text, moved = open_gates(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    try:
        figures = model.run_on_copy(DECK, folder, text, "cells_open.spice")
    except model.FitError as error:
        sys.exit(str(error))
    print(f"terminals_moved = {moved['GMA']}")
    print(f"terminals_moved = {moved['GMB']}")
    print("\n".join(figures))


if __name__ == "__main__":
    main()
