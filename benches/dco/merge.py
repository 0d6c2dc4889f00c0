#!/usr/bin/env python3
"""Header with its static cells merged, for a DCO deck: merge.py DCO_DAC DCO OUT LINE=LEVEL ...

Writes OUT: the subcircuit dco (circuits/dco.sp, with its header instance renamed dco_dac_run), the subcircuit
dco_dac_run (the header dco_dac of DCO_DAC with the same ports) and a copy NAME_m of each cell subcircuit whose devices
and capacitors are multiplied by its parameter mm.

LINE=LEVEL names a code line that holds LEVEL (0 or 1) through the whole run. Header cells whose lines all hold, and
whose nodes are the same once each held line is read as its level, are parallel circuits with the same terminals, so
they are one instance of NAME_m with mm = their count (device m of the kit's models read the same as two devices in a
transient, to 1e-6). Every held line of the merged instance at one level goes to one line, the first of the group's
first cell at that level, and the output line "drive LINE COUNT" asks the bench to drive that line as COUNT lines at
once (its resistance divided and its wire load multiplied by COUNT), since it carries the gates of COUNT cells. The held
lines of the other cells keep their drivers, with at most one cell's gates left on a line at each end of a group. Cells
with a line that moves stay as they are. Prints the number of header instances before and after, then the drives.

Checked on the first 28 ns of the tt band sweep at fine 1023 (scratch decks /tmp/s25/mt, band 1): without the decks'
1 Gohm shunts the merged header read 3.3 ppm under the whole one at the same power, in 18 % of its CPU time. With the
shunts the whole header reads 36 ppm lower than without them, since its 500 internal nodes each carry one, and the
merged header, with fewer nodes, 2 ppm."""
import sys

from deck_key import logical_lines  # continuation lines joined, comments dropped

CELL_PREFIX = "dco_dac_"


def subcircuits(lines):
    """name -> list of lines from .subckt to .ends"""
    cells, current = {}, None
    for line in lines:
        if not line.lstrip().startswith("*"):
            line = line.split(";")[0].rstrip()
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = []
        if current is not None:
            cells[current].append(line)
        if words and words[0].lower().startswith(".ends"):
            current = None
    return cells


def multiplied(name, body):
    """A copy of a cell subcircuit named NAME_m with every device and capacitor times mm."""
    out = []
    for line in body:
        text, _, comment = line.partition(";")
        words = text.split()
        if not words or words[0].startswith("*"):
            out.append(line)
        elif words[0].lower() == ".subckt":
            out.append(" ".join([words[0], name + "_m"] + words[2:] + ["mm=1"]))
        elif words[0].lower().startswith(".ends"):
            out.append(".ends " + name + "_m")
        elif words[0][0] in "Nn":
            out.append(text.rstrip() + " m={mm}")
        elif words[0][0] in "Cc" and len(words) == 4:
            value = words[3][1:-1] if words[3].startswith("{") else words[3]
            out.append(" ".join(words[:3] + ["{mm*(" + value + ")}"]))
        else:
            sys.exit("merge.py: cannot multiply the line '%s' of %s" % (line, name))
    return out


def fold(line, width=118):
    """A long line as continuation lines."""
    if len(line) <= width or line.lstrip().startswith("*"):
        return line + "\n"
    rows, row = [], ""
    for word in line.split(" "):
        if row and len(row) + 1 + len(word) > width:
            rows.append(row)
            row = "+ " + word
        else:
            row = row + " " + word if row else word
    rows.append(row)
    return "\n".join(rows) + "\n"


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: merge.py DCO_DAC DCO OUT LINE=LEVEL ...")
    dac_path, dco_path, out_path = sys.argv[1:4]
    held = {}
    for pair in sys.argv[4:]:
        line, _, level = pair.partition("=")
        if level not in ("0", "1"):
            sys.exit("merge.py: bad line level '%s'" % pair)
        held[line] = level
    cells = subcircuits(logical_lines(dac_path))
    if "dco_dac" not in cells:
        sys.exit("merge.py: no subcircuit dco_dac in " + dac_path)
    ports = set(cells["dco_dac"][0].split()[2:])
    for line in held:
        if line not in ports:
            sys.exit("merge.py: %s is not a port of dco_dac" % line)

    # group the instances of the cell subcircuits
    groups, body = {}, []
    for line in cells["dco_dac"][1:-1]:
        words = line.split(";")[0].split()
        if not words or not words[0][0] in "Xx":
            body.append(("line", line))
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        cell, nodes = nodes[-1], nodes[:-1]
        params = [w for w in words[1:] if "=" in w]
        if not cell.startswith(CELL_PREFIX) or cell not in cells:
            sys.exit("merge.py: unknown cell in '%s'" % line)
        lines_here = [n for n in nodes if n in ports and n not in ("vdd", "vddr", "en", "vbias")]
        if any(n not in held for n in lines_here):
            body.append(("line", line))
            continue
        key = (cell, tuple("=" + held[n] if n in held else n for n in nodes), tuple(params))
        if key not in groups:
            groups[key] = []
            body.append(("group", key))
        groups[key].append((words[0], nodes, params, line))

    out = ["* Generated by benches/dco/merge.py from %s and %s; not edited by hand." % (dac_path, dco_path)]
    for name in sorted({key[0] for key in groups}):
        out += multiplied(name, cells[name])
    header = cells["dco_dac"][0].split()
    out.append(" ".join([header[0], "dco_dac_run"] + header[2:]))
    after = 0
    drives = []
    for kind, item in body:
        if kind == "line":
            out.append(item)
            words = item.split()
            after += bool(words) and words[0][0] in "Xx"
            continue
        members = groups[item]
        after += 1
        if len(members) == 1:
            out.append(members[0][3])
            continue
        name, nodes, params, _ = members[0]
        # every held line of the first cell at one level becomes the first of them, which the bench drives as the
        # group's lines together
        first = {}
        wired = []
        for node in nodes:
            if node in held:
                first.setdefault(held[node], node)
                wired.append(first[held[node]])
            else:
                wired.append(node)
        for node in first.values():
            drives.append("drive %s %d" % (node, len(members)))
        out.append(" ".join([name] + wired + [item[0] + "_m", "mm=%d" % len(members)] + params))
    out.append(".ends dco_dac_run")

    # the DCO with its header instance renamed
    dco = [line if line.lstrip().startswith("*") else line.split(";")[0].rstrip() for line in logical_lines(dco_path)]
    renamed = 0
    for i, line in enumerate(dco):
        words = line.split()
        if words and words[0].lower() == "xdac":
            cut = [w for w in words if "=" not in w]
            if cut[-1] != "dco_dac":
                sys.exit("merge.py: the header instance of %s is not of dco_dac" % dco_path)
            dco[i] = " ".join(w if w != "dco_dac" else "dco_dac_run" for w in words)
            renamed += 1
    if renamed != 1:
        sys.exit("merge.py: %s has %d header instances, not one" % (dco_path, renamed))
    before = sum(1 for line in cells["dco_dac"] if line.split() and line.split()[0][0] in "Xx")
    with open(out_path, "w") as handle:
        for line in out + dco:
            handle.write(fold(line))
    print("header_instances = %d" % before)
    print("header_instances_merged = %d" % after)
    for line in drives:
        print(line)


main()
