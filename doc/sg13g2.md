# The pixel on SG13G2

The SG13G2 pixel is the sky130 circuit drawn in the kit's 3.3 V devices. Every transistor is an sg13_hv_nmos, the ten memory capacitors and CINJ are cap_cmim between Metal5 and TopMetal1, and the sensing diode is a dantenna, an n+ Activ region in the substrate inside a closed p+ tap ring on GND. The pixel has no PMOS and no NWell. VRST comes from vrst_bias, whose PMOS mirror sits in an NWell of its own outside the array. This note compares the two kits and gives what differs in sizing and simulation. doc/layout_sg13g2.md describes the layout, and doc/kits.md the model interface.

## Sizing

`arupix size specs/faps_sg13g2.yaml` solved the five corners against designs/faps_sg13g2.loads.yaml. That loads view came from signoff's extraction of the provisional design tests/cases/faps_sg13g2_first.yaml, which has the unit counts, W and L of the sky130 sized design. The solver kept that geometry, so the loads view is that of the sized pixel too.

- MIN 2 x 1.0/0.5 um, the loads 0.42/3.0 um, MS 1.0/0.5 um, as on sky130.
- CM fills the kit's slot of 9.33 x 4.28 um. The slot is smaller than the 9.6 x 4.4 um of "Design review of the architecture" (R12), because each MIM keeps its 0.6 um of Metal5 inside its own cell.
- CINJ is 1.14 x 1.145 um, the least plate that the side and area rules allow.
- The column sink is 2 uA and the reference current 23.9 uA. Trim code 0 is chosen at every corner.
- Every sizing condition holds, the headroom of R2 among them at 73% of the linear span at ss_cold, where sky130 needs 104%. The memory switch can be at most 1.04 um wide in this floorplan, and a solver choice that the floorplan cannot draw is no candidate.

The charge sharing did not fall to the 0.77 that R12 feared. OW has 3.15 fF of wiring to ground against 5.85 fF on sky130, so Cstray is smaller, and the same 15.5 uV/e target is kept.

## Both kits side by side

The figures below are those of tt at trim code 0 on the extracted cells, from the predict and gain benches of the clean-clone CI run of ccddf06. Predict prints both its equations' figure and the simulated one, and the table gives the simulated one unless it says otherwise. The wiring is signoff's pex figure of the same run, and the OW wiring that of the loads views.

| figure | sky130A | ihp-sg13g2 |
|---|---|---|
| cell capacitance, CM and its node, predicted, fF | 84.79 | 64.92 |
| Cstray, fF | 47.55 | 43.45 |
| charge sharing | 0.8058 | 0.8233 |
| Cin, fF | 15.78 | 16.45 |
| A | 2.203 | 2.419 |
| column gain, .ac, uV/e | 14.36 | 15.98 |
| gain_total, gain bench, uV/e | 16.04 | 15.69 |
| linear range, gain bench, e | 26,667 | 26,667 |
| pixel wiring, fF | 179.1 | 165.3 |
| OW wiring to ground, fF | 5.85 | 3.15 |
| write noise on a cell, predicted, uV rms | 305 | 332 |
| preset noise, predicted, uV rms | 481 | 475 |
| readout noise, predicted, uV rms | 76.7 | 62.4 |
| ENC of the write terms, predicted, e | 17.84 | 19.96 |
| whole ENC, predicted, e | 20.65 | 20.67 |
| predict max_error_pct | 3.38 | 7.81 |

The SG13G2 cell capacitance is 23% smaller, but its charge sharing is higher, and A is higher with the same device sizes. The write term of the ENC rises with the smaller CM, and the whole ENC predicted at tt is the same on both kits.

At the other corners the SG13G2 benches of the same run gave these rows.

| corner | gain_total, uV/e | linear range, e | trim code | trim error, % | steps in error | predict max_error_pct | a_error_pct |
|---|---|---|---|---|---|---|---|
| tt | 15.69 | 26,667 | 0 | 1.23 | 0 | 7.81 | 0.045 |
| ss_cold | 15.70 | 26,667 | 0 | 1.32 | 0 | 7.51 | 0.042 |
| ff_hot | 15.76 | 26,667 | 0 | 1.71 | no figure | 7.47 | 0.033 |

## Simulation on this kit

- The kit's start-up file names its OSDI libraries through $PDK, so the runner writes its own with whole paths into every run folder.
- A node that is reached only through switches in deep cut-off, such as OW and the storage nodes in hold, has no DC path, because PSP gives exactly zero current there. DC then fails, and at -20 C the transient's own operating point fails on the diode too. signoff/faps_sg13g2.toml sets `rshunt=1e14`, 33 fA a node at 3.3 V.
- The dantenna model leaks about 70 pA at the reset level at 27 C and about 260 pA at 85 C, whatever its area. Predict therefore holds the diode at VRST through an inductor rather than 1 GOhm. In the 100 us hold of the transient proof at ff_hot, PD falls from 0.85 V towards 0 V, and near 0.1 V the step on the diode's inner node collapses. The proof at ff_hot therefore has no figure and stays on signoff/pending. The gain bench at ff_hot, whose bursts have no such hold, runs.
- The fully-on switch reads 1.007 of 4kT gds in the kit's .noise, so the kit's density and 4kT gds agree here (doc/prediction.md).
- The worst predict figure is the memory switch's noise at every corner, 7.5% to 7.8% off.

## Which tools ran

signoff ran the kit's KLayout decks for DRC, the main deck and sg13g2_maximal.drc, extracted with Magic and matched with netgen. KLayout LVS, which "Arupix architecture" names for SG13G2, did not run. The README gives the same for both kits.

## What stays open

- The noise, settling and droop benches, the crossing study, the mismatch rows and the faults do not run on SG13G2 yet.
- The proof at ff_hot, for the reason above.
- In an array the Metal5 plates of abutting cells merge into a plane wider than the 30 um that Slt.c allows without slits.
