#!/usr/bin/env python3
import re
import sys

TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|\S+")
KEYS = ("asej", "adej", "psej", "pdej")
SCALE = {"asej": "fin_area", "adej": "fin_area", "psej": "fin_edge", "pdej": "fin_edge"}
DEFAULTS = {"fin_area": "221e-18", "fin_edge": "68n"}


def cards(path):
    lines = []
    with open(path) as deck:
        for number, line in enumerate(deck, 1):
            line = re.sub(r"(;|\s\$).*", "", line).rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            else:
                lines.append((number, line))
    return lines


def settings(tokens):
    found = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            found[key.lower()] = value
    return found


def check(path, own_cells, errors):
    cell = None
    for number, card in cards(path):
        tokens = TOKEN.findall(card)
        head = tokens[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            cell = tokens[1].lower()
            declared = settings(tokens[2:])
            for name, value in DEFAULTS.items():
                if declared.get(name) != value:
                    errors.append(f"{where}: {cell} does not declare {name}={value}")
            continue
        if head.startswith(".ends"):
            cell = None
            continue
        if head.startswith(".") or cell is None:
            continue

        given = settings(tokens)
        if head[0] == "n":
            nfin = given.get("nfin")
            if nfin is None:
                errors.append(f"{where}: {tokens[0]} has no nfin")
                continue
            for key in KEYS:
                value = given.get(key)
                if value is None:
                    errors.append(f"{where}: {tokens[0]} has no {key}")
                elif SCALE[key] not in value or nfin not in value:
                    errors.append(f"{where}: {tokens[0]} {key}={value} is not nfin ({nfin}) times {SCALE[key]}")
        elif head[0] == "x":
            names = [token for token in tokens[1:] if "=" not in token]
            if names and names[-1].lower() in own_cells:
                for name in DEFAULTS:
                    if given.get(name) != "{" + name + "}":
                        errors.append(f"{where}: {tokens[0]} does not pass {name} on")


def main(paths):
    if not paths:
        print("no circuits to read")
        return 1
    own_cells = set()
    for path in paths:
        try:
            for _, card in cards(path):
                tokens = card.split()
                if tokens[0].lower() == ".subckt":
                    own_cells.add(tokens[1].lower())
        except OSError as error:
            print(f"{path}: cannot read ({error.strerror})")
            return 1
    if not own_cells:
        print("no subcircuit in " + " ".join(paths))
        return 1

    errors = []
    for path in paths:
        check(path, own_cells, errors)
    for error in errors:
        print(error)
    print(f"junctions: {len(own_cells)} subcircuits, {len(errors)} problems")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
