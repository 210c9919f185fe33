# Corner crossings of the sky130 pixel

The pixel is sized and signed off at three locked corners, tt, ss_cold (ss, 3.135 V, -20 C, high capacitors) and ff_hot (ff, 3.465 V, 85 C, low capacitors). The specification's ranges also allow every crossing of process, supply (3.135 to 3.465 V), temperature (-20 to 85 C) and the MIM and resistor corners. This note gives the crossing study, what it found on the fixed-VRST design, the design change that mends it, and the rows that now hold the crossings in CI.

## The study

`arupix crossings specs/faps_sky130.yaml` runs the gain bench with its trim sweep, the transient proof and the settling bench on signoff's extracted cells at each crossing. It writes a model header for each crossing from the kit's corner files and calls each bench as signoff does, with the same environment, so the benches are those of the sign-off. By default it reads the cells of signoff's gain bench at tt, so a sign-off run must come first. `--netlist` names another file, and `--output` writes the table as Markdown. The study runs outside CI.

| crossing | process | VDD, V | T, C | MIM and resistors |
|---|---|---|---|---|
| ss_cold_low_supply_low_cap | ss | 3.135 | -20 | low |
| ss_cold_low_supply_high_cap | ss | 3.135 | -20 | high, the locked ss_cold |
| ff_hot_low_supply_low_cap | ff | 3.135 | 85 | low |
| ff_hot_low_supply_high_cap | ff | 3.135 | 85 | high |
| ss_hot_low_supply | ss | 3.135 | 85 | typical |
| ff_cold_high_supply | ff | 3.465 | -20 | typical |
| tt_low_cap | tt | 3.3 | 27 | low |
| tt_high_cap | tt | 3.3 | 27 | high |
| tt | tt | 3.3 | 27 | typical, the locked tt |
| ff_hot | ff | 3.465 | 85 | low, the locked ff_hot |

sky130 has rescap files only for resistors and capacitors both typical, or each low or high. The pixel holds no resistor, so the resistor corner follows the capacitor corner.

The columns of the tables below are these.

- The code is the trim code that the trim sweep chose at the crossing, and the gain, linear range and trim error are the gain bench's at that code.
- The step errors are the transient proof's.
- The follower margin is the lowest column level of the gain sweep at the chosen code, which a reset cell sets, less the column sink's saturation voltage 2 I / gm from an .op of the sink at its reference current. The gain bench prints it as `follower_margin_mv`.
- The settling error is the settling bench's.
- The misses are the locked rows that the figures miss. The rows are gain_total (12 to 30 uV/e), linear_range (at least 20,000 e), trim_window (at most 6%), proof_steps (0) and settling_error (at most 1%).

## Fixed VRST

The design of commit 26a59b2 held VRST at 1.15 V at every corner. The study ran on the cells of signoff's run of that commit, with the code of 26a59b2 and only the study and the follower margin figure added, before the replica was built.

| crossing | code | gain, uV/e | linear range, e | trim error, % | step errors | follower margin, mV | settling error, % | misses |
|---|---|---|---|---|---|---|---|---|
| ss_cold_low_supply_low_cap | 0 | 15.90 | 20000 | 2.58 | 0 | 83.09 | 0.0128 | none |
| ss_cold_low_supply_high_cap | 0 | 15.29 | 21667 | 1.37 | 0 | 69.79 | 0.0111 | none |
| ff_hot_low_supply_low_cap | 2 | 13.28 | 25000 | 14.33 | 0 | 165.12 | 0.0034 | trim_window |
| ff_hot_low_supply_high_cap | 3 | 11.96 | 25000 | 22.87 | 0 | 179.78 | 0.0037 | gain_total, trim_window |
| ss_hot_low_supply | 0 | 14.85 | 30000 | 4.21 | 0 | 16.30 | 0.0044 | none |
| ff_cold_high_supply | 1 | 15.69 | 30000 | 1.21 | 0 | 304.86 | 0.0024 | none |
| tt_low_cap | 1 | 15.01 | 30000 | 3.18 | 0 | 203.42 | 0.0037 | none |
| tt_high_cap | 0 | 15.64 | 30000 | 0.90 | 0 | 124.00 | 0.0036 | none |

Fast and hot at the lowest supply failed with either capacitor corner. At code 0 the follower compressed the reading of a reset cell, and the linear range of code 0 ended at 6,667 e. The trim sweep had to take a code with less gain, 14% or 23% under the target. This is the case of finding R14. Every OW level hangs from VDD while the follower floor hangs from ground, and with VRST fixed MIN carries far more current at fast and hot, so OW at reset sits low there.

## The mend

VRST now comes from the cell vrst_bias outside the array. A reference current leaves the cell on its own port IREF through a PMOS mirror (two units of 2/2 on each side), whose output feeds MR, a diode-connected copy of MIN's two 1.0/0.5 units, on the VRST line. MIN then carries about the same current at reset at every corner, and the reference current replaces VRST in the sized file.

The solver takes the reference current in place of VRST. At each corner it finds the replica's level from the device tables, with the mirror taken as exact. It also solves tt and ff_hot at 3.135 V, with their own tables, and holds the follower floor at ss_cold and at both of these. The floor is held on the charge-shared read level of a reset cell, with 0.1 V of margin. A first run of the study with a schematic replica beside the extracted pixel, and a solver without the margin that chose a 2 uA sink, showed 60 mV less follower margin at ss_cold than the solver had predicted, and a negative one. The sized file gives each corner's VRST, read level, floor and trim span, the ratio of the code 0 gain to the code 3 gain.

The solver chose a reference current of 28.7 uA and kept the geometry. The column sink stayed at 1 uA. The predicted VRST is 1.094 V at tt, 1.187 V at ss_cold and 0.994 V at ff_hot. The predict bench prints the replica level from the tables and from its .op of the extracted cells. In the sign-off run of c416bc8 the two agreed within 4.2 mV at every corner (1.0942 against 1.0956 V at tt, 1.1866 against 1.1864 V at ss_cold and 0.9944 against 0.9986 V at ff_hot). `test_replica_level_against_the_schematic_bias_cell` holds the same comparison at tt on the schematic.

## Replica bias

The study ran on the cells of signoff's run of commit c416bc8, with the extracted faps_pixel and vrst_bias and the reference current of the sized file.

| crossing | code | gain, uV/e | linear range, e | trim error, % | step errors | follower margin, mV | settling error, % | misses |
|---|---|---|---|---|---|---|---|---|
| ss_cold_low_supply_low_cap | 0 | 15.81 | 23333 | 2.01 | 0 | 38.70 | 0.0082 | none |
| ss_cold_low_supply_high_cap | 0 | 15.23 | 25000 | 1.75 | 0 | 22.04 | 0.0067 | none |
| ff_hot_low_supply_low_cap | 1 | 14.92 | 26667 | 3.75 | 0 | 289.62 | 0.0060 | none |
| ff_hot_low_supply_high_cap | 0 | 15.42 | 28333 | 0.49 | 0 | 215.91 | 0.0050 | none |
| ss_hot_low_supply | 0 | 14.85 | 30000 | 4.18 | 0 | 26.56 | 0.0051 | none |
| ff_cold_high_supply | 1 | 15.89 | 23333 | 2.49 | 0 | 450.01 | 0.0056 | none |
| tt_low_cap | 1 | 15.10 | 25000 | 2.58 | 0 | 277.96 | 0.0063 | none |
| tt_high_cap | 0 | 15.71 | 26667 | 1.35 | 0 | 207.80 | 0.0053 | none |
| tt | 0 | 16.04 | 26667 | 3.51 | 0 | 215.80 | 0.0061 | none |
| ff_hot | 1 | 15.65 | 26667 | 0.98 | 0 | 483.95 | 0.0049 | none |

Every crossing now meets every row that the study runs. The study's tt and ff_hot rows repeat the sign-off run's gain, proof and settling figures at those corners to the printed digits. The linear range at ss_cold rose from 21,667 to 25,000 e, and the trim error at fast, hot and low supply fell from 14.33% to 3.75%.

The follower margin is now least at slow and low supply, 22 to 39 mV at -20 C and 27 mV at 85 C. The solver predicted 105 mV of margin on the read level at ss_cold, and the bench's lowest column level is that of the first reading of a reset cell, so the two differ by the preset share of the first sample and by the wiring. The margin stays positive at every crossing, and the linear range holds, but it is the thinnest figure of the study.

The whole study took 8.8 core-minutes on the replica-biased design and 6.1 on the fixed-VRST design, from the benches' own core_seconds, with four crossings at a time on this machine.

## Rows in CI

The crossing that failed before the mend and has a transistor corner of its own is held as a row of signoff/faps_sky130.toml.

| row | figure | at | corner | limit | sign-off run of c416bc8 |
|---|---|---|---|---|---|
| trim_window_ff_hot_low_supply | gain.trim_error_pct | vdd = 3.135 | ff_hot | at most 6% | 3.75% |

The same crossing with high capacitors also failed before the mend, on gain_total and trim_window. A capacitor crossing would need a corner of its own, which every row would then run, so it stays in this study. It passes on the replica-biased design, as the table shows.

Mismatch matters where two cells of one pixel are compared, because the proof reads the step between the cells of a pair. Two rows run ten fixed-seed mismatch samples at tt. Each sample runs at the trim code that the sweep chose at tt without mismatch, because the trim is global. The gain bench of a sample finds that sweep by its header with mismatch turned off, and measures its own sweep at that code alone.

| row | figure | samples | limit | sign-off run of c416bc8 |
|---|---|---|---|---|
| proof_steps_mismatch | transient.step_errors | 10 | 0 | 0 in every sample |
| gain_total_mismatch | gain.total_uv_per_e | 10 | 12 to 30 uV/e | 15.995 to 16.132 uV/e |

## Open items

- The SG13G2 pixel has no crossing study yet, and signoff/pending holds `arupix:crossings:sg13g2` for it.
- The study's MIM and resistor crossings run with typical transistors and with the slow and fast low-supply crossings only.
- The vrst_bias cell drives one pixel in every bench. Its output resistance is about 1/gm of MR, and the kickback of a whole row's RST edges onto a shared VRST line has not been simulated.
