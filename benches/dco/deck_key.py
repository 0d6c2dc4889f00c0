#!/usr/bin/env python3
"""Key of an ngspice deck for the shared sweep results: deck_key.py DECK NAME

Prints a SHA-256 of what the deck simulates: its own lines with NAME (the run's file stem) taken out, the lines of
each included file outside its subcircuits, and the text of every subcircuit that the deck reaches. Two benches'
netlists that define other cells as well, or sit at other paths, give the same key for the same simulation."""
import hashlib
import sys


def logical_lines(path):
    """The file's lines with continuation lines joined and comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    return lines


def subcircuit_of(line):
    """The subcircuit that an X line instantiates: its last token that is not a parameter."""
    tokens = [t for t in line.split(";")[0].split() if "=" not in t]
    return tokens[-1].lower() if len(tokens) > 1 else None


def read(path, top, cells, seen):
    """Top-level lines into top, subcircuit texts into cells, following .include."""
    if path in seen:
        return
    seen.add(path)
    current = None
    for line in logical_lines(path):
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1].lower()
            cells[current] = [line]
        elif word == ".ends" and current is not None:
            cells[current].append(line)
            current = None
        elif current is not None:
            cells[current].append(line)
        elif word == ".include" or word == ".inc":
            target = line.split(None, 1)[1].strip().strip("\"'")
            if target.endswith((".pm", ".lib")):
                top.append(line)  # a model file: its path names it
            else:
                read(target, top, cells, seen)
        else:
            top.append(line)


def main():
    deck, name = sys.argv[1], sys.argv[2]
    top, cells = [], {}
    read(deck, top, cells, set())
    top = [line.replace(name, "NAME") for line in top]
    reached, queue = set(), [subcircuit_of(l) for l in top if l[0] in "xX"]
    while queue:
        cell = queue.pop()
        if cell is None or cell in reached or cell not in cells:
            continue
        reached.add(cell)
        queue += [subcircuit_of(l) for l in cells[cell][1:] if l[0] in "xX"]
    digest = hashlib.sha256()
    for line in top:
        digest.update(line.encode() + b"\n")
    for cell in sorted(reached):
        for line in cells[cell]:
            digest.update(line.encode() + b"\n")
    print(digest.hexdigest())


if __name__ == "__main__":
    main()
