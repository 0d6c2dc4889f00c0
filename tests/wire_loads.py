#!/usr/bin/env python3
import re
import sys
from collections import defaultdict
from glob import glob

RAILS = {"vdd", "vss", "0"}
TWO_NODES = set("rclvidbfh")
FOUR_NODES = set("eg")
TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|\S+")
PLAIN_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*$", re.IGNORECASE)


def bus(name, width):
    return [f"{name}{index}" for index in range(width)]


# INPUTS LOADED OUTSIDE CIRCUITS
# Inputs of the cells that no other cell places. Their loads are written at the driver in the
# deck (a code line, the reference source or another cell's output), so no capacitor on them
# is expected here. A port that gains a load of its own must come off this table.
OUTSIDE_INPUTS = {
    "bbpd": ["ref", "fb", "fbb"],
    "bias": ["en"],
    "dco": ["en", "vbias", "dith"] + bus("ct", 31) + bus("fc", 127) + bus("pp", 32),
    "div8": ["clk"],
    "outbuf": ["in", "en_gate"],
    "pcount": ["pclk", "p3", "p2", "p1", "p0", "s", "restart"],
    "presc23": ["clk", "mc", "restart"],
}


class Cell:
    def __init__(self, name, ports, path):
        self.name = name
        self.ports = ports
        self.path = path
        self.terminals = defaultdict(list)  # net: (device, role)
        self.loaded = set()
        self.instances = []  # (device, cell name, nets)


def card_lines(path):
    cards = []
    with open(path) as deck:
        for number, line in enumerate(deck, 1):
            line = re.sub(r"(;|\s\$).*", "", line).rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and cards:
                cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
            else:
                cards.append((number, line))
    return cards


def positional(tokens):
    names = []
    for token in tokens:
        if "=" in token or token.lower() == "params:":
            break
        names.append(token)
    return names


def read_deck(path, cells, errors):
    cell = None
    for number, card in card_lines(path):
        tokens = TOKEN.findall(card)
        head = tokens[0].lower()
        where = f"{path}:{number}"

        if head == ".subckt":
            if cell:
                errors.append(f"{where}: .subckt {tokens[1]} inside {cell.name}")
                continue
            name = tokens[1].lower()
            if name in cells:
                errors.append(f"{where}: {name} defined twice")
            cell = Cell(name, [port.lower() for port in positional(tokens[2:])], path)
            cells[name] = cell
            for port in cell.ports:
                cell.terminals[port].append(("port", "port"))
            continue
        if head.startswith(".ends"):
            cell = None
            continue
        if head.startswith("."):
            if cell:
                errors.append(f"{where}: {head} inside {cell.name} is not read")
            continue
        if not cell:
            errors.append(f"{where}: {tokens[0]} outside a subcircuit")
            continue

        # DEVICE TERMINALS
        kind = head[0]
        device = tokens[0]
        if kind in TWO_NODES:
            nets = tokens[1:3]
        elif kind in FOUR_NODES:
            nets = tokens[1:5]
        elif kind in "mnx":
            nets = positional(tokens[1:])[:-1]
        else:
            errors.append(f"{where}: {device} is a device the check cannot read")
            continue
        nets = [net.lower() for net in nets]
        if not nets:
            errors.append(f"{where}: {device} has no nodes")
            continue
        for position, net in enumerate(nets):
            role = "bulk" if kind in "mn" and position == 3 else "terminal"
            cell.terminals[net].append((device, role))
        if kind == "x":
            cell.instances.append((device, positional(tokens[1:])[-1].lower(), nets))

        # WIRE LOADS
        if kind != "c":
            continue
        value = " ".join(tokens[3:])
        words = set(re.findall(r"[a-z_]\w*", value.lower()))
        wired = {"wire", "cscale"} <= words
        if wired:
            cell.loaded.update(nets)
        if device.lower().startswith("cw_") and not wired:
            if PLAIN_NUMBER.match(value):
                problem = f"{device} is a plain number ({value})"
            else:
                absent = " and ".join(word for word in ("wire", "cscale") if word not in words)
                problem = f"{device} lacks {absent} ({value})"
            errors.append(f"{path}: {cell.name}: {nets[0]}: {problem}")


def supplies(cell):
    # A port on a transistor bulk is a supply of the cell (vddr in the ring stage and the
    # header), and so is a net that only bulks reach.
    rails = set(RAILS)
    for net, uses in cell.terminals.items():
        roles = {role for _, role in uses}
        if "bulk" in roles and (net in cell.ports or roles <= {"bulk", "port"}):
            rails.add(net)
    return rails


def main(paths):
    if not paths:
        print("no circuits to read")
        return 1

    cells = {}
    errors = []
    for path in paths:
        try:
            read_deck(path, cells, errors)
        except OSError as error:
            errors.append(f"{path}: cannot read ({error.strerror})")
    if not cells:
        errors.append("no subcircuit in " + " ".join(paths))

    # HIERARCHY
    rails = {name: supplies(cell) for name, cell in cells.items()}
    placements = defaultdict(list)  # cell: (parent, device, nets)
    for parent in cells.values():
        for device, name, nets in parent.instances:
            if name not in cells:
                continue
            child = cells[name]
            if len(nets) != len(child.ports):
                errors.append(f"{parent.path}: {parent.name}: {device} gives {len(nets)} nodes to "
                              f"{name}, which has {len(child.ports)} ports")
                continue
            placements[name].append((parent, device, nets))

    # A net is loaded when a load sits on it in the cell, in a placed cell through the port it
    # reaches, or, for a port, on the net it meets in every parent.
    def outside_input(cell, net):
        return net in OUTSIDE_INPUTS.get(cell.name, ()) and not placements[cell.name]

    def loaded_below(cell, net):
        if net in cell.loaded:
            return True
        for _, name, nets in cell.instances:
            child = cells.get(name)
            if child and len(nets) == len(child.ports):
                if any(node == net and loaded_below(child, port) for node, port in zip(nets, child.ports)):
                    return True
        return False

    def loaded_above(cell, port):
        parents = placements[cell.name]
        position = cell.ports.index(port)
        return bool(parents) and all(loaded(parent, nets[position]) for parent, _, nets in parents)

    def loaded(cell, net):
        if net in rails[cell.name] or outside_input(cell, net) or loaded_below(cell, net):
            return True
        return net in cell.ports and loaded_above(cell, net)

    # EVERY NET
    inside = 0
    outside = 0
    for cell in cells.values():
        for net in cell.terminals:
            if net in rails[cell.name]:
                continue
            if outside_input(cell, net):
                outside += 1
                if loaded_below(cell, net):
                    errors.append(f"{cell.path}: {cell.name}: {net}: loaded here, "
                                  "so it must come off the outside inputs")
            elif loaded(cell, net):
                inside += 1
            else:
                errors.append(f"{cell.path}: {cell.name}: {net}: no wire load")
        for net in OUTSIDE_INPUTS.get(cell.name, ()):
            if net not in cell.ports:
                errors.append(f"{cell.path}: {cell.name}: {net}: outside input that is not a port")
            elif placements[cell.name]:
                errors.append(f"{cell.path}: {cell.name}: {net}: outside input of a cell "
                              "that another cell places")
    for name in sorted(set(OUTSIDE_INPUTS) - set(cells)):
        errors.append(f"{name}: outside inputs of a cell that is not defined")

    for error in errors:
        print(error)
    if errors:
        print(f"wire loads: {len(errors)} {'problem' if len(errors) == 1 else 'problems'}")
        return 1
    print(f"wire loads: {inside} nets loaded in {len(cells)} subcircuits, "
          f"{outside} inputs loaded by the decks that place them")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or sorted(glob("circuits/*.sp"))))
