# FLEBO

FLEBO is the core clock PLL of a many-core accelerator: an integer-N digital bang-bang PLL on ASAP7 at 0.7 V that multiplies a 250 MHz reference by N = 10 to 16 to give 2.5 to 4.0 GHz on a 20 fF clock spine. Its oscillator is a five-stage ring of bootstrapped inverters whose boost capacitors are FinFET gate varactors, tuned by a current-DAC header in 32 coarse bands and a 10-bit fine code with a 3-bit delta-sigma dither.

(draft)
