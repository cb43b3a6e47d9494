"""Counts the devices that each block of the modulator puts into a loop simulation.

The netlists are the ones a loop bench loads: the cells file that signoff writes into a run
folder (leaf cells, the extracted array and the kit's standard cells) and the hand-written
levels in spice/. Every instance counts once, whatever its multiplier, because the simulator
evaluates it once. The extracted array brings its dummies and its wiring capacitance.
"""

import argparse
import re
import sys
from pathlib import Path

TOP = "dsm"
LEVELS = ["spice/dsm.spice", "spice/integrator.spice", "spice/dac.spice", "spice/quantizer.spice"]


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    # quoted and braced parameter values hold spaces
    return [re.sub(r"'[^']*'|\{[^}]*\}", "0", line) for line in lines]


def subcircuits(texts):
    """Name to body lines of every .subckt; a name defined twice keeps its first body, as ngspice does."""
    found = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f".subckt {words[1]} opens inside {current[0]}")
                current = (words[1].lower(), [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(".ends with no .subckt open")
                found.setdefault(current[0], current[1])
                current = None
            elif current is not None:
                current[1].append(words)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} is never closed")
    return found


KINDS = ("transistors", "resistors", "capacitors")
PRIMITIVES = {"m": "transistors", "r": "resistors", "c": "capacitors"}


def model_of(words):
    """The last name on an X line that is not a parameter: the subckt or kit model it places."""
    names = [word.lower() for word in words[1:] if "=" not in word]
    if not names:
        raise NetlistError(f"{words[0]} names nothing")
    return names[-1]


def instance_of(words, cells):
    """The subcircuit that an X line places, or None for a kit device (a model, not a subckt)."""
    model = model_of(words)
    if model in cells:
        return model
    if model.startswith("sky130_fd_pr__"):
        return None
    raise NetlistError(f"{words[0]} places {model!r}, which is neither a cell nor a kit device")


def kind_of(words):
    """transistors, resistors or capacitors, for a kit device or a primitive line."""
    if words[0][0].lower() == "x":
        model = model_of(words)
        for part, kind in (("fet", "transistors"), ("res", "resistors"), ("cap", "capacitors")):
            if part in model:
                return kind
        raise NetlistError(f"{words[0]}: kit device {model} of no known kind")
    if words[0][0].lower() not in PRIMITIVES:
        raise NetlistError(f"{words[0]} is not a device this count knows")
    return PRIMITIVES[words[0][0].lower()]


def line_count(words, cells, memo):
    """(cell placed or None, devices of each kind) for one line of a subckt."""
    inner = instance_of(words, cells) if words[0][0].lower() == "x" else None
    if inner is not None:
        return inner, count(inner, cells, memo)
    single = dict.fromkeys(KINDS, 0)
    single[kind_of(words)] = 1
    return None, single


def count(name, cells, memo=None):
    """Devices of each kind in cell name, through every level below it."""
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    if name not in cells:
        raise NetlistError(f"no subcircuit {name}")
    total = dict.fromkeys(KINDS, 0)
    for words in cells[name]:
        if not words[0].startswith("."):
            for kind, number in line_count(words, cells, memo)[1].items():
                total[kind] += number
    memo[name] = total
    return total


def blocks(cells, top=TOP):
    """(instance, cell or kit model, devices of each kind) for each instance in the top cell; a
    primitive line names itself."""
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    memo = {}
    rows = []
    for words in cells[top]:
        if words[0].startswith("."):
            continue
        inner, devices = line_count(words, cells, memo)
        if inner is None:
            inner = model_of(words) if words[0][0].lower() == "x" else words[0]
        rows.append((words[0], inner, devices))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", help="cells.spice of a loop bench's run folder")
    arguments = parser.parse_args(argv)
    root = Path(__file__).resolve().parents[1]
    texts = [Path(arguments.cells).read_text()] + [(root / level).read_text() for level in LEVELS]
    cells = subcircuits(texts)
    rows = blocks(cells)
    loose = [row for row in rows if row[0] == row[1]]
    if loose:
        wiring = {kind: sum(row[2][kind] for row in loose) for kind in KINDS}
        rows = [row for row in rows if row[0] != row[1]] + [("-", "top-level wiring", wiring)]
    print("| Instance | Cell | " + " | ".join(kind.capitalize() for kind in KINDS) + " |")
    print("|---|---|" + "---|" * len(KINDS))
    for instance, cell, devices in rows:
        print(f"| {instance} | {cell} | " + " | ".join(str(devices[kind]) for kind in KINDS) + " |")
    print(f"| all | {TOP} | " + " | ".join(str(sum(row[2][kind] for row in rows)) for kind in KINDS) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
