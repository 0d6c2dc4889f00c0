# Phase margin at the worst fine code

The phase_margin row asks for at least 50 degrees at every N, at the worst fine code of the header's mismatch run. The runs are those of *Bandwidth at the worst fine code* (model bench at tt, /tmp/model12/tt).

| Attempt | Step under the loop | Margin at N = 10, 13, 16 |
|---|---|---|
| 1 | none (nominal table) | 66.5, 69.9, 66.1 degrees, met |
| 1 | -6.14 LSB at code 896 (seed 7) | 67.2, 68.6, 66.3 degrees, met |
| 1 | +8.79 LSB at code 832 (seed 8) | 23.1, 22.9, 21.8 degrees, missed |

The cause and the tolerable step (about 2 LSB, which gave 52.9 degrees at N = 10) are in the bandwidth note.
