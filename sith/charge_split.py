"""Charge split of cell A's gate switch on the netlist that signoff hands over.

The copy of sith_core gives the switch's terminals on the memory gate, its
terminals on the cell node and the dummies' terminals nets and ports of their
own, so that the deck can read the charge through each group.
"""

import os
import re
import sys
from pathlib import Path

try:
    from . import model
except ImportError:
    import model

DECK = "bench/charge_split.spice"
GATE, NODE = "GMA", "xa_node"
PORTS = ("SW_GATE", "SW_NODE", "DUMMY_GATE", "NODE_A")


class SplitError(Exception):
    pass


def split_terminals(text):
    """The netlist with cell A's switch and dummy terminals moved to ports of their own; counts of each group."""
    lines, inside, counts = [], False, {"switch": 0, "dummy": 0}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "sith_core":
            if GATE not in words[2:]:
                raise SplitError(f"sith_core has no {GATE} port")
            inside = True
            line = " ".join(words + list(PORTS))
        elif inside and words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0].lower() == "x" and re.search(r"[np]fet", line):
            terminals = {words[1], words[3]}
            if terminals == {GATE}:
                words[1] = words[3] = "DUMMY_GATE"
                counts["dummy"] += 1
            elif terminals == {GATE, NODE}:
                words[1], words[3] = ("SW_GATE" if word == GATE else "SW_NODE" for word in (words[1], words[3]))
                counts["switch"] += 1
            line = " ".join(words)
        lines.append(line)
    if not counts["switch"] or not counts["dummy"]:
        raise SplitError("cell A's gate switch or its dummies were not found; the split needs the extracted core")
    text = "\n".join(lines) + "\n"
    return re.sub(rf"(?<![\w.]){NODE}(?![\w.])", "NODE_A", text), counts


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("run through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        text, counts = split_terminals(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    except SplitError as error:
        sys.exit(str(error))
    try:
        figures = model.run_on_copy(DECK, folder, text, "cells_split.spice")
    except model.FitError as error:
        sys.exit(str(error))
    print(f"switch_devices = {counts['switch']}")
    print(f"dummy_devices = {counts['dummy']}")
    print("\n".join(figures))


if __name__ == "__main__":
    main()
