# Junctions

The kit's BSIM-CMG cards run with bulkmod = 1, so each source and drain has a diode to the bulk whose capacitance is cjs times asej plus cjsws times psej (and the same for the drain). The cards leave cjs and cjsws at the model's defaults, 5e-4 F/m2 and 5e-10 F/m, and set no gate-edge term. asej, adej, psej and pdej default to zero, so every device in circuits/ writes all four.

## Geometry of one fin

We take one geometry per fin from the typical card and the cell layout.

| Quantity | Value | Source |
|---|---|---|
| fin width | 6.5 nm | tfin of the tt card |
| fin height | 32 nm | hfin of the tt card |
| fin pitch | 27 nm | fpitch of the cards |
| contacted gate pitch | 54 nm | the kit's standard cells place gates 54 nm apart |
| gate length | 20 nm | drawn length of the core devices |
| diffusion length | 34 nm | gate pitch less gate length |

In a bulk fin the doped source or drain fills the fin above the isolation, and its junction to the body lies across the fin at its base. The fin's sides above that are oxide, and the isolation bounds the junction on both long edges. We therefore count:

- area, the fin's section at its base: 6.5 nm by 34 nm, 221e-18 m2 a fin (fin_area);
- perimeter, the two long edges where the junction meets the fin's sides: 2 by 34 nm, 68 nm a fin (fin_edge).

The two short edges face the channel under the gate and the diffusion break. The first is the gate-edge term, which the cards leave at zero, and the second lies on the dummy gate's oxide.

A diffusion of its own gives a terminal nfin times fin_area and nfin times fin_edge. A diffusion shared by two gates of one row counts half to each, which is how every varactor, every long device built of stacked gates and every device on a common node is drawn. At the card's defaults a fin's own diffusion adds 0.034 fF at zero bias, against 0.023 fF of gate overlap.

## Full-perimeter bound

A planar extractor would count the whole outline of the diffusion that a fin occupies, one fin pitch by 34 nm: 918e-18 m2 and 122 nm a fin, 0.061 fF at zero bias. We carry that as the upper bound. The ring and dco benches read the top code at tt with both geometries, and only the chosen one is judged.

## How it is written

Every subcircuit takes fin_area and fin_edge as parameters with the chosen values as defaults, and passes them to every subcircuit it places, so a bench sets the bound on the top instance alone (fin_area=918e-18 fin_edge=122n). Beside each device the four values are written as nfin times the per-fin figures, halved for a shared diffusion:

```
Nmn0 x in vss vss nmos_lvt l=20n nfin=985 asej={985*fin_area} adej={985*fin_area} psej={985*fin_edge} pdej={985*fin_edge}
```

`make check-junctions` (part of `make test`) fails on any device in circuits/ that lacks one of the four, on a value that does not scale fin_area or fin_edge, on a subcircuit that does not declare both, and on a placement that does not pass both on. The kit's standard cells (the code-line inverters and the ICG) come without junctions and are used as the kit gives them.
