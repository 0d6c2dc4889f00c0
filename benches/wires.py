import csv
import hashlib
import json
import math
import re
import sys
from pathlib import Path

try:
    import tomllib
except ModuleNotFoundError:
    sys.exit("the wire-load study needs Python 3.11 or later (tomllib)")

GENERATOR = "benches/wires.sh"

# Figures of the model bench that show the trim, in the order of the table
TRIM = [
    ("operating_band", "Band at N = 16"),
    ("operating_ghz", "Frequency at fine 512 of that band (GHz)"),
    ("step_kdco_khz", "KDCO at the N = 16 preset code (kHz per fine LSB)"),
    ("step_kp", "KP at N = 16"),
    ("step_ki", "KI at N = 16"),
    ("bw_kp", "KP at N = 10, 13, 16"),
    ("bw_ki", "KI at N = 10, 13, 16"),
]


# CONFIGURATION
def load(path):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    includes = table.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        for key, value in load(name).items():
            if isinstance(value, list):
                table[key] = value + table.get(key, [])
            elif isinstance(value, dict):
                table[key] = {**value, **table.get(key, {})}
            else:
                table.setdefault(key, value)
    return table


def words(text):
    return [word for word in re.split(r"[,\s]+", text) if word]


class Study:
    def __init__(self, config, bench_filter, corner_filter):
        table = load(config)
        self.corners = [corner["name"] for corner in table.get("corner", [])]
        self.benches = {bench["name"]: bench for bench in table.get("bench", [])}
        self.rows = []
        self.skipped = []
        self.filtered = bool(bench_filter or corner_filter)
        only_benches = set(words(bench_filter))
        only_corners = set(words(corner_filter))
        for name in only_corners - set(self.corners):
            sys.exit(f"WIRES_CORNERS names {name}, which is no corner of {config}")

        for spec in table.get("spec", []):
            bench = spec["figure"].split(".", 1)[0]
            if only_benches and bench not in only_benches:
                continue
            if bench not in self.benches:
                sys.exit(f"row {spec['name']} reads bench {bench}, which {config} does not have")
            if "no_corners" in self.benches[bench]:
                self.skipped.append((spec, self.benches[bench]["no_corners"]))
                continue
            corners = [c for c in spec.get("corners", self.corners) if not only_corners or c in only_corners]
            if corners:
                self.rows.append({**spec, "bench": bench, "corners": corners})
        read = {row["bench"] for row in self.rows} | {spec["figure"].split(".")[0] for spec, _ in self.skipped}
        for name in only_benches - read:
            sys.exit(f"WIRES_BENCHES names {name}, which no row reads")

    def runs(self):
        pairs = {(row["bench"], corner) for row in self.rows for corner in row["corners"]}
        order = list(self.benches)
        return sorted(pairs, key=lambda pair: (-self.benches[pair[0]].get("minutes", 0), order.index(pair[0]),
                                               self.corners.index(pair[1])))


# FIGURES
def read_values(path, bench_rows=None, corner=None):
    """(row, corner) -> list of values, with the units and netlists seen."""
    values, units, netlists = {}, {}, set()
    if not path.is_file():
        return values, units, netlists
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            where = line["where"].split()[0]
            if bench_rows is not None and (line["row"] not in bench_rows or where != corner):
                continue
            values.setdefault((line["row"], where), []).append(float(line["value"]))
            units[line["row"]] = line["unit"]
            netlists.add(line["netlist"])
    return values, units, netlists


def margin(row, value):
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value)) if values else None


def decimals(*numbers):
    numbers = [abs(n) for n in numbers if n is not None]
    if all(float(n).is_integer() for n in numbers):
        return 0
    largest = max(numbers)
    return 3 if largest == 0 else min(6, max(0, 3 - math.floor(math.log10(largest))))


def number(value, places, sign=False):
    return f"{value:+.{places}f}" if sign else f"{value:.{places}f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def printed(log):
    """name = value lines of a command bench's log, in order."""
    figures = {}
    if log and log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                figures.setdefault(match[1], []).append(match[2])
    return figures


def not_measured(log):
    """Reasons that signoff sim gave for rows without a value."""
    reasons = {}
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            match = re.match(r"row (\w+), not measured: (.*)", line)
            if match:
                reasons[match[1]] = match[2]
    return reasons


def base_reasons(base):
    reasons = {}
    report = base / "report.json"
    if report.is_file():
        for item in json.loads(report.read_text()).get("checks", {}).get("spec", {}).get("items", []):
            if item.get("status") not in ("pass", "fail"):
                reasons[item["name"]] = item.get("text", item.get("status"))
    return reasons


def changed_inputs(base):
    report = base / "report.json"
    if not report.is_file():
        return None
    changed = []
    for name, digest in json.loads(report.read_text()).get("inputs", {}).items():
        path = Path(name)
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


# TABLE
def table(study, base, out, doc, commit):
    base_values, units, base_netlists = read_values(base / "spec" / "values.csv")
    reasons_base = base_reasons(base)
    wire_values, wire_netlists, reasons_wire, run_status = {}, set(), {}, {}
    for bench, corner in study.runs():
        bench_rows = {row["name"] for row in study.rows if row["bench"] == bench}
        csv_path = out / f"{bench}-{corner}" / "spec" / "values.csv"
        values, more_units, netlists = read_values(csv_path, bench_rows, corner)
        wire_values.update(values)
        units.update(more_units)
        wire_netlists |= netlists
        for name, text in not_measured(out / f"{bench}-{corner}.log").items():
            reasons_wire[name, corner] = text
        status = out / f"{bench}-{corner}.status"
        run_status[bench, corner] = status.read_text().split() if status.is_file() else None

    lines = [
        f"Generated by {GENERATOR} (make wires) on commit {commit}, from the sign-off run in {base} (wire = 1) "
        f"and the runs in {out} (wire = 2). Edit the generator, not this file.",
        "",
        "# Doubled wire loads",
        "",
        "Every net of every circuit and bench carries a stated wire load, written with the parameters wire and cscale, "
        "and every corner of the limits file sets wire = 1. This study reruns each bench that a row reads, at every "
        "corner of its rows, with wire = 2 (`signoff sim CONFIG BENCH --corner C --at wire=2`). That doubles every "
        "stated load and changes nothing else. The wire = 1 figures are those of the sign-off run.",
        "",
        "Each figure is the worst value that the bench printed for the row at that corner, the one nearest a limit. "
        "The margin is its distance from the nearest limit in the row's unit, and a negative margin is a miss. "
        "The move is the wire = 2 figure less the wire = 1 figure. \"no value\" means that the run gave no figure "
        "for the row, and the reasons are listed below the table.",
        "",
    ]
    kinds = sorted(base_netlists | wire_netlists) or ["none"]
    notes = [f"Netlists of both runs: {', '.join(kinds)}. Rows of the model bench are figures of the loop model, "
             "fitted to the block runs that the bench makes at the corner with the same wire load."]
    changed = changed_inputs(base)
    if changed is None:
        notes.append("The base run has no report.json, so its inputs were not compared with the tree of this study.")
    elif changed:
        notes.append(f"The base run read other versions of {', '.join(changed)} than the tree of this study.")
    else:
        notes.append("Every circuit and deck that the base run recorded is the same in the tree of this study.")
    if study.filtered:
        benches = sorted({row["bench"] for row in study.rows})
        corners = [c for c in study.corners if any(c in row["corners"] for row in study.rows)]
        notes.append(f"This is a partial study: only the benches {', '.join(benches)} at "
                     f"{', '.join(corners)} were rerun.")

    lines.append(" ".join(notes))

    # ROWS
    lines += ["", "## Rows", "",
              "| Row | Corner | Limit | Wire 1 | Margin | Wire 2 | Margin | Move |",
              "|---|---|---|---|---|---|---|---|"]
    missing_base, missing_wire, misses_base, misses_wire, new_misses = [], [], 0, 0, []
    for row in study.rows:
        row = {**row, "unit": row.get("unit", units.get(row["name"], ""))}
        for corner in row["corners"]:
            first = worst(row, base_values.get((row["name"], corner), []))
            second = worst(row, wire_values.get((row["name"], corner), []))
            places = decimals(first, second) if first is not None or second is not None else 0
            cells = []
            for value in (first, second):
                if value is None:
                    cells += ["no value", "no value"]
                else:
                    room = margin(row, value)
                    cells += [number(value, places), number(room, places) + (" (miss)" if room < 0 else "")]
            cells.append("no value" if first is None or second is None else number(second - first, places, sign=True))
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            lines.append(f"| {name} | {corner} | {limit_text(row)} | " + " | ".join(cells) + " |")

            stretch = row.get("stretch", False)
            if first is None:
                missing_base.append(f"{row['name']} at {corner}: " +
                                    reasons_base.get(row["name"], "the base run has no value at this corner"))
            elif margin(row, first) < 0 and not stretch:
                misses_base += 1
            if second is None:
                missing_wire.append(f"{row['name']} at {corner}: " +
                                    reasons_wire.get((row["name"], corner), "the run has no value at this corner"))
            elif margin(row, second) < 0 and not stretch:
                misses_wire += 1
                if first is not None and margin(row, first) >= 0:
                    new_misses.append(f"{row['name']} at {corner}")

    def times(count):
        return f"{count} time" + ("" if count == 1 else "s")

    lines += ["", f"Counting each corner, the rows that gate (stretch rows aside) miss {times(misses_base)} at "
              f"wire = 1 and {times(misses_wire)} at wire = 2."]
    if missing_base or missing_wire:
        lines.append(f"A value is missing {times(len(missing_base))} at wire = 1 and {times(len(missing_wire))} at "
                     "wire = 2.")
    if new_misses:
        lines.append(f"Met at wire = 1 and missed at wire = 2: {', '.join(new_misses)}.")
    for title, missing in (("wire = 1", missing_base), ("wire = 2", missing_wire)):
        if missing:
            lines += ["", f"No value at {title}:", ""] + [f"- {text}" for text in missing]

    # TRIM
    model_corners = [corner for bench, corner in study.runs() if bench == "model"]
    if model_corners:
        lines += ["", "## Loop trim", "",
                  "The model bench measures the DCO at its corner and load, and the gain trim sets KP and KI from "
                  "the KDCO that it reads at the preset code. The loop is therefore designed again for the doubled "
                  "loads, with no change to the logic or its registers. The figures below are those that the model "
                  "bench printed in each run.", "",
                  "| Figure | Corner | Wire 1 | Wire 2 | Change |", "|---|---|---|---|---|"]
        for corner in model_corners:
            before = printed(base / "spec" / "model" / corner / "command.log")
            logs = sorted((out / f"model-{corner}" / "spec" / "model").glob(f"{corner}_*/command.log"))
            after = printed(logs[0] if logs else None)
            for key, label in TRIM:
                one, two = before.get(key), after.get(key)
                change = "no value" if not (one and two) else "counts differ"
                if one and two and len(one) == len(two):
                    change = ", ".join(f"{100 * (float(b) / float(a) - 1):+.1f} %" if float(a) else "none"
                                       for a, b in zip(one, two))
                lines.append(f"| {label} | {corner} | {', '.join(one) if one else 'no value'} | "
                             f"{', '.join(two) if two else 'no value'} | {change} |")

    # NOT RERUN
    if study.skipped:
        lines += ["", "## Rows not rerun", "",
                  "No wire load reaches these rows, so their benches are not rerun:", ""]
        skipped = {}
        for spec, reason in study.skipped:
            skipped.setdefault((spec["figure"].split(".")[0], reason), []).append(spec["name"])
        for (bench, reason), names in skipped.items():
            lines.append(f"- bench {bench} ({', '.join(names)}): {reason}")

    # RUNS
    lines += ["", "## Runs", "", "| Bench | Corner | Folder | Exit | Wall time (s) | Rows without a value |",
              "|---|---|---|---|---|---|"]
    failed = []
    for (bench, corner), status in run_status.items():
        empty = sum(1 for row in study.rows if row["bench"] == bench and corner in row["corners"]
                    and (row["name"], corner) not in wire_values)
        exit_text, seconds = status if status else ("did not finish", "none")
        lines.append(f"| {bench} | {corner} | {out}/{bench}-{corner} | {exit_text} | {seconds} | {empty} |")
        if status is None or int(status[0]) > 1:
            failed.append(f"{bench} at {corner}")
    lines += ["", "signoff sim exits with 1 when a row misses, and with 2 when it cannot read the configuration."]

    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text("\n".join(lines) + "\n")
    print(f"wrote {doc}: {misses_base} misses at wire = 1, {misses_wire} at wire = 2")
    for text in missing_base:
        print(f"no value at wire = 1: {text}")
    for text in missing_wire:
        print(f"no value at wire = 2: {text}", file=sys.stderr)
    for text in failed:
        print(f"the run of {text} failed", file=sys.stderr)
    return 1 if missing_wire or failed else 0


def main(argv):
    if len(argv) == 2 and argv[0] == "rows":
        # figure, row, min, max and the row's own corners, a tab between, for benches/crossings.sh
        for spec in load(argv[1]).get("spec", []):
            print("\t".join([spec["figure"], spec["name"], str(spec.get("min", "")), str(spec.get("max", "")),
                             ",".join(spec.get("corners", []))]))
        return 0
    if len(argv) >= 4 and argv[0] == "plan":
        study = Study(*argv[1:4])
        for bench, corner in study.runs():
            print(study.benches[bench].get("minutes", 0), bench, corner)
        return 0
    if len(argv) == 8 and argv[0] == "table":
        study = Study(*argv[1:4])
        return table(study, Path(argv[4]), Path(argv[5]), Path(argv[6]), argv[7])
    sys.exit("usage: wires.py rows CONFIG | plan CONFIG BENCHES CORNERS | table CONFIG BENCHES CORNERS BASE OUT DOC COMMIT")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
