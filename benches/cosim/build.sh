#!/usr/bin/env bash
# Build the d_cosim library of the loop logic in folder $1; further arguments go to Verilator (-G...).
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$1
shift
mkdir -p "$out"
cd "$out"
rm -rf flebo_cosim_obj_dir flebo_cosim.so

# vlnggen names the library after the first argument that ends in .v
ln -sf "$root/benches/cosim/flebo_cosim.sv" flebo_cosim.v
rtl=()
for name in divider freq_count ref_watchdog out_gate dsm lock_detect band_search gain_trim pi_filter regs sequencer flebo_ctrl; do
  rtl+=("$root/rtl/$name.sv")
done
ngspice vlnggen -- "$@" --top-module flebo_cosim flebo_cosim.v "${rtl[@]}" > vlnggen.log 2>&1 || true
if [ ! -s flebo_cosim.so ]; then
  echo "vlnggen built no flebo_cosim.so; see $out/vlnggen.log" >&2
  tail -20 vlnggen.log >&2
  exit 1
fi
