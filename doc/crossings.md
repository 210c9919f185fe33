# Corner crossings of the sky130 pixel

The pixel is sized and signed off at three locked corners, tt, ss_cold (ss, 3.135 V, -20 C, high capacitors) and ff_hot (ff, 3.465 V, 85 C, low capacitors). The specification's ranges also allow every crossing of process, supply (3.135 to 3.465 V), temperature (-20 to 85 C) and the MIM corners. This note gives the crossing study over the kit's whole corner space, what it found, the design change that mends part of it, the rows that now hold the crossings in CI and what stays unmet.

## The study

`arupix crossings specs/faps_sky130.yaml` runs the gain bench with its trim sweep, the transient proof and the settling bench on signoff's extracted cells at each crossing. It writes a model header for each crossing from the kit's corner files, adds the simulator options of the project's signoff configuration, and calls each bench as signoff does, with the same environment. By default it reads the cells of signoff's gain bench at tt, so a sign-off run must come first. `--netlist` names another file, and `--output` writes the table as Markdown. The study runs outside CI.

The crossings are the full factorial of the five process corners that sky130 offers (tt, ss, ff, sf and fs), both supply ends and both temperature ends of the locked corners, and both capacitor corners, 40 crossings in all. sky130 has rescap files only for resistors and capacitors both low or both high at the ends, and the pixel holds no resistor, so the resistor corner follows the capacitor corner. Two crossings repeat a locked corner, ss_cold and ff_hot, and the table marks them. The skewed corners matter although the pixel has no PMOS, because vrst_bias has a PMOS mirror and because on sky130 fs carries the slowest thick-oxide NMOS.

The columns of the tables below are these.

- The code is the trim code that the trim sweep chose at the crossing, and the gain, linear range and trim error are the gain bench's at that code.
- The step errors are the transient proof's.
- The follower margin is the lowest column level of the gain sweep at the chosen code, which a reset cell sets, less the column sink's saturation voltage 2 I / gm from an .op of the sink at its reference current.
- The settling error is the settling bench's.
- The dark signal is the gain bench's dark_e_per_slot. On sky130 it is the slope of the cells' own pedestals, not the diode's leakage (doc/gain_and_settling.md).
- The misses are the locked rows that the figures miss, gain_total (12 to 30 uV/e), linear_range (at least 20,000 e), trim_window (at most 6%), proof_steps (0) and settling_error (at most 1%), and the follower margin where it is under zero.

## Before the mend

The first run of the full study took the design of commit 1e950fd with RST held high through hold and readout and the gain sweep's dark burst, on the cells of a sign-off run of that change. It took 49.4 core-minutes, six crossings at a time on this machine.

| crossing | process | VDD, V | T, C | caps | code | gain, uV/e | linear range, e | trim error, % | step errors | follower margin, mV | settling error, % | dark, e/slot | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold_low_supply_low_cap | tt | 3.135 | -20 | low | 1 | 15.09 | 21667 | 2.63 | 0 | 174.95 | 0.0080 | -8.78 | none |
| tt_cold_low_supply_high_cap | tt | 3.135 | -20 | high | 0 | 15.70 | 23333 | 1.27 | 0 | 116.38 | 0.0069 | -10.83 | none |
| tt_cold_high_supply_low_cap | tt | 3.465 | -20 | low | 1 | 15.77 | 23333 | 1.74 | 0 | 366.76 | 0.0061 | -10.48 | none |
| tt_cold_high_supply_high_cap | tt | 3.465 | -20 | high | 1 | 15.15 | 25000 | 2.28 | 0 | 353.25 | 0.0052 | -14.89 | none |
| tt_hot_low_supply_low_cap | tt | 3.135 | 85 | low | 0 | 15.60 | 26667 | 0.67 | 0 | 137.31 | 0.0061 | -1.81 | none |
| tt_hot_low_supply_high_cap | tt | 3.135 | 85 | high | 0 | 14.94 | 30000 | 3.62 | 0 | 117.47 | 0.0049 | -7.11 | none |
| tt_hot_high_supply_low_cap | tt | 3.465 | 85 | low | 1 | 15.26 | 26667 | 1.53 | 0 | 384.91 | 0.0048 | -4.93 | none |
| tt_hot_high_supply_high_cap | tt | 3.465 | 85 | high | 0 | 15.78 | 30000 | 1.82 | 0 | 302.66 | 0.0042 | -8.41 | none |
| ss_cold_low_supply_low_cap | ss | 3.135 | -20 | low | 0 | 15.86 | 23333 | 2.34 | 0 | 38.69 | 0.0082 | -6.56 | none |
| ss_cold_low_supply_high_cap (the locked ss_cold) | ss | 3.135 | -20 | high | 0 | 15.30 | 25000 | 1.26 | 0 | 22.25 | 0.0067 | -11.22 | none |
| ss_cold_high_supply_low_cap | ss | 3.465 | -20 | low | 1 | 15.51 | 23333 | 0.08 | 0 | 275.42 | 0.0063 | -9.95 | none |
| ss_cold_high_supply_high_cap | ss | 3.465 | -20 | high | 0 | 16.12 | 26667 | 4.00 | 0 | 207.48 | 0.0051 | -13.22 | none |
| ss_hot_low_supply_low_cap | ss | 3.135 | 85 | low | 0 | 15.01 | 30000 | 3.17 | 0 | 37.62 | 0.0058 | -1.91 | none |
| ss_hot_low_supply_high_cap | ss | 3.135 | 85 | high | 0 | 14.57 | 30000 | 6.02 | 0 | 18.47 | 0.0047 | -7.13 | trim_window |
| ss_hot_high_supply_low_cap | ss | 3.465 | 85 | low | 0 | 15.95 | 30000 | 2.88 | 0 | 218.64 | 0.0047 | -2.85 | none |
| ss_hot_high_supply_high_cap | ss | 3.465 | 85 | high | 0 | 15.49 | 30000 | 0.06 | 0 | 196.19 | 0.0053 | -8.18 | none |
| ff_cold_low_supply_low_cap | ff | 3.135 | -20 | low | 1 | 15.68 | 20000 | 1.15 | 0 | 262.16 | 0.0078 | -8.94 | none |
| ff_cold_low_supply_high_cap | ff | 3.135 | -20 | high | 0 | 16.12 | 23333 | 3.97 | 0 | 202.53 | 0.0068 | -11.18 | none |
| ff_cold_high_supply_low_cap | ff | 3.465 | -20 | low | 2 | 15.26 | 21667 | 1.55 | 0 | 493.34 | 0.0062 | -10.91 | none |
| ff_cold_high_supply_high_cap | ff | 3.465 | -20 | high | 1 | 15.59 | 23333 | 0.58 | 0 | 444.59 | 0.0050 | -14.99 | none |
| ff_hot_low_supply_low_cap | ff | 3.135 | 85 | low | 1 | 14.95 | 26667 | 3.52 | 0 | 289.75 | 0.0060 | -2.96 | none |
| ff_hot_low_supply_high_cap | ff | 3.135 | 85 | high | 0 | 15.46 | 28333 | 0.23 | 0 | 216.09 | 0.0050 | -6.61 | none |
| ff_hot_high_supply_low_cap (the locked ff_hot) | ff | 3.465 | 85 | low | 1 | 15.70 | 26667 | 1.29 | 0 | 483.95 | 0.0049 | -4.55 | none |
| ff_hot_high_supply_high_cap | ff | 3.465 | 85 | high | 1 | 15.05 | 28333 | 2.92 | 0 | 466.16 | 0.0040 | -9.27 | none |
| sf_cold_low_supply_low_cap | sf | 3.135 | -20 | low | 2 | 15.40 | 21667 | 0.66 | 0 | 345.53 | 0.0074 | -9.54 | none |
| sf_cold_low_supply_high_cap | sf | 3.135 | -20 | high | 1 | 15.69 | 23333 | 1.21 | 0 | 297.15 | 0.0064 | -11.93 | none |
| sf_cold_high_supply_low_cap | sf | 3.465 | -20 | low | 3 | 15.20 | 21667 | 1.96 | 0 | 577.07 | 0.0061 | -12.60 | none |
| sf_cold_high_supply_high_cap | sf | 3.465 | -20 | high | 2 | 15.20 | 25000 | 1.92 | 0 | 534.88 | 0.0051 | -15.45 | none |
| sf_hot_low_supply_low_cap | sf | 3.135 | 85 | low | 1 | 15.83 | 26667 | 2.14 | 0 | 331.00 | 0.0093 | -4.03 | none |
| sf_hot_low_supply_high_cap | sf | 3.135 | 85 | high | 1 | 15.12 | 28333 | 2.42 | 0 | 313.41 | 0.0099 | -8.56 | none |
| sf_hot_high_supply_low_cap | sf | 3.465 | 85 | low | 2 | 15.55 | 26667 | 0.35 | 0 | 574.30 | 0.0097 | -6.87 | none |
| sf_hot_high_supply_high_cap | sf | 3.465 | 85 | high | 1 | 15.73 | 30000 | 1.49 | 0 | 508.12 | 0.0110 | -8.19 | none |
| fs_cold_low_supply_low_cap | fs | 3.135 | -20 | low | 0 | 14.86 | 23333 | 4.10 | 0 | -3.34 | 0.0083 | -8.24 | follower_margin |
| fs_cold_low_supply_high_cap | fs | 3.135 | -20 | high | 0 | 14.37 | 25000 | 7.31 | 0 | -18.21 | 0.0071 | -13.24 | trim_window, follower_margin |
| fs_cold_high_supply_low_cap | fs | 3.465 | -20 | low | 0 | 15.86 | 23333 | 2.35 | 0 | 184.11 | 0.0068 | -9.75 | none |
| fs_cold_high_supply_high_cap | fs | 3.465 | -20 | high | 0 | 15.34 | 25000 | 1.02 | 0 | 167.69 | 0.0056 | -14.24 | none |
| fs_hot_low_supply_low_cap | fs | 3.135 | 85 | low | 0 | 14.10 | 30000 | 9.02 | 0 | 5.57 | 0.0061 | -2.03 | trim_window |
| fs_hot_low_supply_high_cap | fs | 3.135 | 85 | high | 0 | 13.74 | 30000 | 11.38 | 0 | -13.76 | 0.0049 | -7.89 | trim_window, follower_margin |
| fs_hot_high_supply_low_cap | fs | 3.465 | 85 | low | 0 | 15.04 | 30000 | 2.96 | 0 | 185.52 | 0.0050 | -3.65 | none |
| fs_hot_high_supply_high_cap | fs | 3.465 | 85 | high | 0 | 14.66 | 30000 | 5.42 | 0 | 164.71 | 0.0056 | -8.54 | none |

Five crossings missed, all at the lowest supply and all at code 0, the code of the highest gain. At fs and -20 C the follower margin fell under zero with either capacitor corner, and at fs, 85 C with high capacitors too. The trim window missed at fs and 85 C (9.02 and 11.38%), at fs, -20 C with high capacitors (7.31%) and at ss, 85 C with high capacitors (6.02%).

The code 0 gain over the 40 crossings runs from 13.74 uV/e at fs, 85 C, low supply and high capacitors to 18.65 uV/e at sf, -20 C, high supply and low capacitors, a ratio of 1.36. The trim's span, the code 0 gain over the code 3 gain, is 1.20 to 1.23 at every crossing. With the 6% window on both sides, a uniform rise of the gain by 6.1 to 8.1% would place every crossing in the window, with at most 1% to spare at both ends. The solver's figures at fs, 85 C and the lowest supply split the shortfall of the code 0 gain against tt into about 5% of A, 10% of Cin at the high capacitor corner and 8% of follower gain, which loses gain at the low read level of the slowest NMOS.

## Attempts

We made these attempts at the five crossings. The bench attempts ran the gain bench at the failing crossings and at the crossings nearest the linear range row, on the cells of the sign-off run before the mend.

| attempt | change | trim error at fs, -20 C, high caps | trim error at fs, 85 C, high caps | follower margin at fs, -20 C, high caps | what else failed |
|---|---|---|---|---|---|
| 1 | reference current 19.9 uA in place of 28.7 uA, bench | 6.15% | 11.12% | 49.5 mV | linear range 16,667 e at ff, tt and fs at -20 C, low supply and low capacitors |
| 1 | reference current 23.9 uA, bench | 6.63% | 10.75% | 16.6 mV | linear range 18,333 e at ff, -20 C, low supply and low capacitors |
| 2 | column sink of 8/2 in place of 2/2 at 1 uA, bench | 6.67% | 10.84% | 21.6 mV | nothing |
| 2 | column sink of 16/2 at 1 uA, bench | 6.60% | 10.79% | 28.8 mV | nothing |
| 3 | the five crossings as sizing corners of the solver, in every condition | 3.0% predicted | 8.2% predicted | 0.12 V predicted on the read level | linear_range 17,520 e, headroom 1.18, trim_span 1.198 against a spread of 1.214, min_fault |
| 3 | as the last, with MW1 at eight times the load's W/L (two 2.0/0.5 units) | 6.4% predicted | 11.2% predicted | 0.14 V predicted on the read level | linear_range 17,465 e, headroom 1.21 |

A lower reference current raises OW at reset and with it the follower margin, but it moves OW towards the top of its span and costs the linear range at the cold corners. The 8/2 sink lowers its saturation voltage by 43 to 56 mV and costs nothing measurable, with the ENC at ff_hot at 25.21 e against 25.14 e with the 2/2 sink on the same cells. The solver with the crossings in its trim conditions found no geometry whose trim window held at them. It traded the locked corners' linear range and headroom for a window that still missed by 2 to 5 points. A wider MW1 widened the span by 2% and lowered A.

## The mend

The column sink is now 8/2 at 1 uA, which the sky130 pixel spec states in column.sink_w_um and column.sink_l_um, and its gate line is decoupled by 1 pF in every bench, as a column bias line would be. SG13G2 keeps its 2/2 sink, whose follower margin in the transient proof is at least 0.37 V at its locked corners. The spec lists the five crossings under sizing_crossings. The solver holds the follower floor and the linear range at them, and states their trim figures without holding the trim conditions there, because the attempts above show the window out of reach of the trim's span. The solver kept the geometry and the reference current, so the pixel and vrst_bias layouts are unchanged, and its headroom figure at ss_cold fell from 1.043 to 0.987 (doc/sizing.md).

The final run of the study took the committed design on the same cells. It took 56.6 core-minutes, four crossings at a time.

| crossing | process | VDD, V | T, C | caps | code | gain, uV/e | linear range, e | trim error, % | step errors | follower margin, mV | settling error, % | dark, e/slot | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold_low_supply_low_cap | tt | 3.135 | -20 | low | 1 | 15.13 | 21667 | 2.41 | 0 | 217.75 | 0.0080 | -8.79 | none |
| tt_cold_low_supply_high_cap | tt | 3.135 | -20 | high | 0 | 15.75 | 23333 | 1.61 | 0 | 157.05 | 0.0069 | -11.05 | none |
| tt_cold_high_supply_low_cap | tt | 3.465 | -20 | low | 1 | 15.78 | 23333 | 1.79 | 0 | 411.07 | 0.0061 | -10.62 | none |
| tt_cold_high_supply_high_cap | tt | 3.465 | -20 | high | 1 | 15.16 | 25000 | 2.16 | 0 | 397.38 | 0.0052 | -15.28 | none |
| tt_hot_low_supply_low_cap | tt | 3.135 | 85 | low | 0 | 15.65 | 26667 | 0.94 | 0 | 191.73 | 0.0060 | -1.71 | none |
| tt_hot_low_supply_high_cap | tt | 3.135 | 85 | high | 0 | 14.98 | 30000 | 3.35 | 0 | 171.79 | 0.0048 | -7.07 | none |
| tt_hot_high_supply_low_cap | tt | 3.465 | 85 | low | 1 | 15.29 | 26667 | 1.39 | 0 | 440.20 | 0.0048 | -4.53 | none |
| tt_hot_high_supply_high_cap | tt | 3.465 | 85 | high | 0 | 15.81 | 30000 | 2.01 | 0 | 357.74 | 0.0042 | -8.44 | none |
| ss_cold_low_supply_low_cap | ss | 3.135 | -20 | low | 0 | 15.93 | 23333 | 2.76 | 0 | 81.32 | 0.0082 | -6.59 | none |
| ss_cold_low_supply_high_cap (the locked ss_cold) | ss | 3.135 | -20 | high | 0 | 15.37 | 25000 | 0.82 | 0 | 64.62 | 0.0067 | -11.14 | none |
| ss_cold_high_supply_low_cap | ss | 3.465 | -20 | low | 1 | 15.54 | 23333 | 0.26 | 0 | 319.37 | 0.0064 | -10.04 | none |
| ss_cold_high_supply_high_cap | ss | 3.465 | -20 | high | 1 | 14.88 | 26667 | 4.01 | 0 | 303.99 | 0.0052 | -14.95 | none |
| ss_hot_low_supply_low_cap | ss | 3.135 | 85 | low | 0 | 15.07 | 30000 | 2.80 | 0 | 93.71 | 0.0057 | -1.55 | none |
| ss_hot_low_supply_high_cap | ss | 3.135 | 85 | high | 0 | 14.63 | 30000 | 5.59 | 0 | 72.92 | 0.0047 | -6.85 | none |
| ss_hot_high_supply_low_cap | ss | 3.465 | 85 | low | 0 | 15.98 | 30000 | 3.09 | 0 | 275.83 | 0.0047 | -2.84 | none |
| ss_hot_high_supply_high_cap | ss | 3.465 | 85 | high | 0 | 15.53 | 30000 | 0.20 | 0 | 253.53 | 0.0053 | -9.43 | none |
| ff_cold_low_supply_low_cap | ff | 3.135 | -20 | low | 1 | 15.72 | 20000 | 1.39 | 0 | 301.82 | 0.0078 | -8.82 | none |
| ff_cold_low_supply_high_cap | ff | 3.135 | -20 | high | 1 | 14.89 | 23333 | 3.93 | 0 | 290.95 | 0.0066 | -13.16 | none |
| ff_cold_high_supply_low_cap | ff | 3.465 | -20 | low | 2 | 15.28 | 21667 | 1.41 | 0 | 535.07 | 0.0060 | -11.59 | none |
| ff_cold_high_supply_high_cap | ff | 3.465 | -20 | high | 1 | 15.61 | 23333 | 0.74 | 0 | 486.23 | 0.0050 | -14.11 | none |
| ff_hot_low_supply_low_cap | ff | 3.135 | 85 | low | 1 | 14.98 | 26667 | 3.32 | 0 | 343.03 | 0.0060 | -3.13 | none |
| ff_hot_low_supply_high_cap | ff | 3.135 | 85 | high | 0 | 15.50 | 28333 | 0.01 | 0 | 268.82 | 0.0050 | -6.56 | none |
| ff_hot_high_supply_low_cap (the locked ff_hot) | ff | 3.465 | 85 | low | 1 | 15.72 | 26667 | 1.44 | 0 | 537.72 | 0.0049 | -4.60 | none |
| ff_hot_high_supply_high_cap | ff | 3.465 | 85 | high | 1 | 15.07 | 28333 | 2.76 | 0 | 519.89 | 0.0040 | -10.27 | none |
| sf_cold_low_supply_low_cap | sf | 3.135 | -20 | low | 2 | 15.42 | 21667 | 0.50 | 0 | 388.40 | 0.0074 | -9.48 | none |
| sf_cold_low_supply_high_cap | sf | 3.135 | -20 | high | 1 | 15.71 | 23333 | 1.33 | 0 | 340.09 | 0.0064 | -12.05 | none |
| sf_cold_high_supply_low_cap | sf | 3.465 | -20 | low | 3 | 15.21 | 21667 | 1.85 | 0 | 620.35 | 0.0061 | -12.36 | none |
| sf_cold_high_supply_high_cap | sf | 3.465 | -20 | high | 2 | 15.22 | 25000 | 1.79 | 0 | 578.10 | 0.0055 | -15.54 | none |
| sf_hot_low_supply_low_cap | sf | 3.135 | 85 | low | 1 | 15.86 | 26667 | 2.34 | 0 | 386.09 | 0.0093 | -4.63 | none |
| sf_hot_low_supply_high_cap | sf | 3.135 | 85 | high | 1 | 15.15 | 28333 | 2.24 | 0 | 368.45 | 0.0099 | -8.57 | none |
| sf_hot_high_supply_low_cap | sf | 3.465 | 85 | low | 2 | 15.57 | 26667 | 0.48 | 0 | 629.89 | 0.0097 | -7.11 | none |
| sf_hot_high_supply_high_cap | sf | 3.465 | 85 | high | 1 | 15.85 | 28333 | 2.25 | 0 | 563.61 | 0.0110 | -8.38 | none |
| fs_cold_low_supply_low_cap | fs | 3.135 | -20 | low | 0 | 14.95 | 23333 | 3.53 | 0 | 36.96 | 0.0083 | -7.80 | none |
| fs_cold_low_supply_high_cap | fs | 3.135 | -20 | high | 0 | 14.46 | 25000 | 6.69 | 0 | 21.62 | 0.0071 | -12.54 | trim_window |
| fs_cold_high_supply_low_cap | fs | 3.465 | -20 | low | 0 | 15.90 | 23333 | 2.56 | 0 | 227.09 | 0.0068 | -9.70 | none |
| fs_cold_high_supply_high_cap | fs | 3.465 | -20 | high | 0 | 15.38 | 25000 | 0.79 | 0 | 209.81 | 0.0056 | -14.14 | none |
| fs_hot_low_supply_low_cap | fs | 3.135 | 85 | low | 0 | 14.17 | 30000 | 8.58 | 0 | 58.65 | 0.0061 | -1.70 | trim_window |
| fs_hot_low_supply_high_cap | fs | 3.135 | 85 | high | 0 | 13.82 | 30000 | 10.85 | 0 | 39.05 | 0.0049 | -7.28 | trim_window |
| fs_hot_high_supply_low_cap | fs | 3.465 | 85 | low | 0 | 15.07 | 30000 | 2.77 | 0 | 241.44 | 0.0050 | -2.90 | none |
| fs_hot_high_supply_high_cap | fs | 3.465 | 85 | high | 0 | 14.70 | 30000 | 5.19 | 0 | 220.02 | 0.0056 | -8.53 | none |

The follower margin is now at least 21.6 mV at every crossing, and the trim window at ss, 85 C and high capacitors is met at 5.59%. Three crossings still miss the trim window, all at fs and the lowest supply, at code 0.

## Rows in CI

The failing skewed crossing is the project's corner fs_cold (fs, 3.135 V, -20 C, high capacitors), next to the locked corners in signoff/faps_sky130.toml, and every row runs there. The temperature crossings of fs_cold and ss_cold are rows with `at`. The row follower_margin holds the follower margin at every corner.

| row | figure | at | corners | limit |
|---|---|---|---|---|
| follower_margin | gain.follower_margin_mv | | every corner | at least 0 mV |
| follower_margin_fs_hot | gain.follower_margin_mv | temp = 85 | fs_cold | at least 0 mV |
| trim_window_ss_hot | gain.trim_error_pct | temp = 85 | ss_cold | at most 6% |
| trim_window_fs_hot | gain.trim_error_pct | temp = 85 | fs_cold | at most 6% |
| trim_window_locked_corners | gain.trim_error_pct | | tt, ss_cold, ff_hot | at most 6% |
| trim_window_ff_hot_low_supply | gain.trim_error_pct | vdd = 3.135 | ff_hot | at most 6% |

trim_window misses at fs_cold, and trim_window_fs_hot misses at 85 C, so both stand on signoff/pending with their figures. The planted MIN fault must turn a passing item into a failing one, and trim_window fails without it at fs_cold. The fault is therefore judged on trim_window_locked_corners, the same figure and limit at the three locked corners.

The capacitor crossing fs_hot_low_supply_low_cap, which misses the trim window at 8.58%, would need a corner of its own, which every row would then run, so it stays in this study. `arupix:crossings:sky130` on signoff/pending holds it.

Two mismatch rows run ten fixed-seed samples at tt, each at the trim code that the sweep chose at tt without mismatch, because the trim is global.

| row | figure | samples | limit |
|---|---|---|---|
| proof_steps_mismatch | transient.step_errors | 10 | 0 |
| gain_total_mismatch | gain.total_uv_per_e | 10 | 12 to 30 uV/e |

## Open items

- The trim window at fs and the lowest supply stays unmet. A mend needs a trim span of at least the corner spread less the window, or a gain that moves less with process and supply. The floorplan draws no load longer than 3.0 um, and the trim's segments are set by "Arupix architecture", section The pixel.
- The SG13G2 pixel has no crossing study yet, and signoff/pending holds `arupix:crossings:sg13g2` for it.
- The vrst_bias cell drives one pixel in every bench. The kickback of a whole row's RST edges onto a shared VRST line has not been simulated.
