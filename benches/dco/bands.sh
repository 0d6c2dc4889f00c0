#!/usr/bin/env bash
# One of the four band sweeps of a corner: bands.sh END HALF, with END 0 or 1023 and HALF 0 (bands 0 to 15) or 16
# (bands 16 to 31), into bands_END_HALF.* in the working folder and its figures on standard output.
# The dco and model benches of a corner take their band table from these sweeps, so this one script holds the
# settings that make their decks alike and lets them share one run of each (see the sweep script's shared results).
# Every change between codes is one coarse unit, and the upper half walks from band 0 to band 16 in the warm-up. On the
# low bands vddr settles with about 1.1 ns (15 ohm of ring into 60 pF at ss), so the two readings of a code are held to
# 2 % of the width of its band by the benches rather than to a fixed share of its frequency here. A code of the lower
# half holds 8 ns: at 6 ns band 1 at fine 0 and ss read 1.2 % of its band apart. The upper half settles faster and
# holds 6 ns, with its readings within 0.6 % of their band at ff. Each takes time points every 2 ps through the
# ring's start, since at ff the upper sweep stopped at 0.34 ns on the enable line's driver at a 5 ps limit.
set -euo pipefail
[ $# -eq 2 ] && [[ $1 == 0 || $1 == 1023 ]] && [[ $2 == 0 || $2 == 16 ]] ||
  { echo "usage: bands.sh 0|1023 0|16" >&2; exit 2; }
end=$1 half=$2
# The model bench waits for these sweeps and the dco bench holds their shared results' locks while they wait for a
# core, so they take the next free core after the loop bench's runs (see benches/core.sh). In CI run /tmp/ci24 the
# dco bench's band sweeps at every corner waited an hour for a core among some thirty other waiting runs.
export CORE_PRIORITY=next
codes=()
for ((c = half; c < half + 16; c++)); do codes+=("$c:$end"); done
segment=8e-9
[ "$half" = 0 ] || segment=6e-9
exec "$(dirname "$0")/sweep.sh" --step 5e-12 --start-step 2e-12 --agree 1e6 "bands_${end}_$half" 20e-9 "$segment" "${codes[@]}"
