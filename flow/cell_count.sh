#!/usr/bin/env bash
# Generic cell count of each module of the loop logic, before technology mapping (yosys synth -noabc, hierarchy kept).
set -euo pipefail

root=$PWD
rtl=${1:-$root/rtl}
out=${2:-$root/build/cell_count}
mkdir -p "$out"

modules="divider freq_count ref_watchdog out_gate dsm lock_detect band_search gain_trim pi_filter regs sequencer flebo_ctrl"
files=()
for name in $modules; do
  [ -f "$rtl/$name.sv" ] || { echo "missing $rtl/$name.sv" >&2; exit 1; }
  files+=("$rtl/$name.sv")
done

# Hierarchy is kept so that each module is counted on its own. ABC is left
# out, because it runs for many minutes on wide multipliers and the count
# before mapping is what we compare.
yosys -q -l "$out/yosys.log" -p "read_slang --keep-hierarchy ${files[*]}; synth -top flebo_ctrl -noabc; tee -o $out/stat.txt stat" > /dev/null

python3 - "$out/stat.txt" <<'PYTHON'
import re, sys
text = open(sys.argv[1]).read()

# Local flops of each module, from its own block.
flops = {}
for name, body in re.findall(r"^=== (\S+) ===$(.*?)(?=^=== )", text + "=== end ===", flags=re.M | re.S):
    flops[name] = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_\w*DFF\w*_\s*$", body, flags=re.M))

# Cells including submodules, from the hierarchy table.
table = re.search(r"^=== design hierarchy ===$.*?Count including submodules\.\n\s*\|\s*\n(.*?)\n\s*\n", text, flags=re.M | re.S)
if not table:
    sys.exit("no design hierarchy in the yosys statistics")
rows = re.findall(r"^\s+(\d+)\s+(\S+)$", table.group(1), flags=re.M)
if not rows or rows[0][1] != "flebo_ctrl":
    sys.exit("the hierarchy table does not start at flebo_ctrl")
total_flops = sum(flops.get(name, 0) for _, name in rows)
for cells, name in rows:
    module, _, instance = name.partition("$")
    print(f"{instance or module:34s} {module:14s} {int(cells):6d} cells {flops.get(name, 0):5d} own flops")
print(f"flops in all: {total_flops}")
PYTHON
