# Sizing of the pixel

`arupix size specs/faps_sky130.yaml` chooses the sizes and the bias of the FAPS pixel and writes designs/faps_sky130.sized.yaml, which every netlist and layout is rendered from. The file carries the predicted figures per corner and the figure of every sizing condition, and says whether each condition holds. The command exits with status 1 when one does not, after writing the file, so that a failing design is recorded rather than hidden.

The solver sizes against the wiring of the extracted layout. `arupix loads build/signoff/faps_sky130/netlists/faps_pixel.spice --output designs/faps_sky130.loads.yaml` reads signoff's extraction and writes designs/faps_sky130.loads.yaml, which holds the wiring capacitance of PD, OW, NL, NI, SF and the storage nodes. Couplings to the supplies and static lines are folded into ground, and so is any coupling under 10 aF. The view must be written again whenever the layout changes.

## Stand-in for the extracted pixel

For each candidate the solver renders the schematic from a sized design and adds the diffusion of every unit as the layout draws it. An end column of a chain gets the full drain length and an inner column half of the space between two gates, on the layout's track grid. With the loads view as wiring, the stand-in gives predict's figures within 0.05% of those of the extracted netlist of the same design at every corner.

## Candidates

| group | choices |
|---|---|
| MIN | two units of 0.8, 1.0 or 1.2 / 0.5 |
| MBI, MBT0, MBT1 | four, one and two units of 0.42 / 1.9, 2.5 or 3.0 |
| MW1 | two units, the least width of 1.0, 1.2, 1.6 and 2.0 that gives four times the load's W/L at code 3 |
| MS | 1.0, 1.5 or 2.0 / 0.5 |
| column sink | the spec's column.sink_w_um / column.sink_l_um, 8 / 2 on sky130 and 2 / 2 on SG13G2, at 1.0, 1.5 or 2.0 uA |
| reference current of vrst_bias | 8.0 to 71.3 uA in 13 steps of a factor 1.2 |
| CM | the 8.88 x 4.16 um slot of the floorplan |

MRST, MW2, MIR, MRD and CINJ keep their sizes. In vrst_bias, MR repeats MIN's units and the PMOS mirror has two 2/2 units on each side. The geometries of a corner and the column sampler of the noise bench that have no table yet are characterised in one device_tables run, which took 94 to 111 s of ngspice a corner from an empty cache on 2 cores, with the three corners in parallel.

## Procedure

The write amplifier's DC transfer from PD to OW is solved from the tables for each geometry and trim code, by stepping the stack current and solving each node in turn. It agrees with a DC sweep of the extracted pixel at ss_cold within 1 mV. The signal is swept from the reset level downward, with the charge taken as the integral of Cin, Miller terms included, over the diode's swing.

- The linear span is the largest OW swing from the reset level whose fit against charge, over the points up to it only, keeps every point within 2% of that swing. For the hand-sized design that preceded the solver, at ss_cold and code 0, it gives 0.115 V, which is the OW swing of the 6,667 e linear range that the gain bench measured there.
- The column gain is the slope of the CDS reading against charge over its linear range, up to 30,000 e, as the gain bench fits it. The reading passes the charge-shared cell level through the follower's DC transfer. The small-signal gain at the reset level reads up to 15% low at ff_hot, where OW sits low at reset and A rises with the signal, so the trim decisions use the fitted slope.

VRST comes from the replica bias vrst_bias, so the solver chooses its reference current. At each corner VRST is the level at which MR, a copy of MIN's units, carries the reference current, from the device tables with the PMOS mirror taken as exact. The diode level then comes from a transient of the RST release and the first write slot, run on the stand-ins in one ngspice process a corner, and the diode level just before SAMPLE0 opens is where every gain is predicted. The release pulls the diode down, and the rising write lines lift it again through MIN's gate-drain capacitance, so at VRST 1.1 V the diode sits 3 to 9 mV above VRST at sampling.

The solver runs ten corners on sky130 and five on SG13G2. Besides the three locked corners it solves tt and ff_hot at the lowest supply of the locked corners, 3.135 V, with the device tables of the locked corner, which do not depend on the supply. These two are named tt_low_supply and ff_hot_low_supply in the sized file. It also solves each crossing that the spec lists under sizing_crossings, by its name in the crossing study (doc/crossings.md), with the device tables of its process, temperature and capacitor corner. A name that is no crossing of the study, or that is listed twice, stops the solver with a message that names the entry.

Every condition that takes the worst corner takes all of them, but for the trim conditions. trim_span and trim_window take the locked corners and the two low-supply corners only. At the five sizing crossings of sky130 the window is out of the reach of the trim's span, and a solver that held it there traded the locked corners' linear range and headroom for a window that still missed (doc/crossings.md, section Attempts). The sized file gives each corner's trim code and trim_error_pct, so the crossings' trim figures are stated all the same.

The search runs in two passes.

1. A screen of every geometry and reference current at each corner, with the smallest memory switch and the largest sink current. The release transient runs at three VRST levels and its offset is fitted over VRST. Charge sharing, the follower gain and the noise come from predict at code 1, and every code gets its own signal sweep.
2. An exact pass of the chosen geometry and reference current, with a release transient of each code and memory switch, predict's figures and a signal sweep for every code, switch and sink current, and the settling at the top of the range.

The screen keeps the candidate whose worst condition has the greatest ratio of figure to limit. The exact pass then takes the least memory switch that settles and the greatest sink current whose follower condition holds. A memory switch width whose .noise density from the tables is NaN at some corner and code is no candidate. The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, and at ss_cold with code 0 the 1.5 and 2.0 um switches sit in that region.

## Conditions

| condition | figure | holds when |
|---|---|---|
| headroom | share of the linear span at ss_cold that 20,000 e at 1.06 times the target gain uses, at ss_cold's trim code | at most 0.85 |
| follower_floor | least charge-shared read level of a reset cell over the corners at the lowest supply, against the OW at which the column sink reaches 2 I / gm at that corner | at least 0.1 V above it |
| span_over_noise | linear span at ss_cold over the whole ENC at ff_hot, both in electrons | at least 1.15 x 20,000 / 30 |
| linear_range | least column linear range of any corner at its trim code, the sizing crossings among them | at least 20,000 e |
| settling | (Cstray + CM) / gout plus Ron CM with OW at the top of the range at ss_cold | at most 15 ns |
| plate_fits | CM against the slot and the kit's least side | inside |
| trim_span | least ratio of code 0 to code 3 gain against the greatest corner ratio of any one code | greater |
| trim_step | widest step between codes, as a share of the target | at most 0.12 |
| trim_window | worst distance from the target, over the locked and low-supply corners, of the code that the trim solver would pick, the nearest among those whose linear range reaches 20,000 e | at most 4% |
| load_switch_ratio | MW1's W/L over the whole load's at code 3 | at least 4 |
| min_fault | greatest code-0 gain at tt and ss_cold with one MIN unit removed, where the planted fault must fail the trim window | under the window |

The span_over_noise condition compares electrons with electrons, because the two corners have different write gains and only the column gain is trimmed to the target.

- The linear span is the charge at the end of the linear OW span at ss_cold and its trim code.
- The noise is predict's whole ENC of the far CDS pair, the last cell against cell 0, at ff_hot and its trim code, whose header takes the low capacitor corner. It carries the write terms with MIN's flicker, the preset residual and the readout of the noise bench's column, with the devices in triode at 4kT gds (doc/prediction.md). It is referred through the small-signal column gain at the reset level, which is the slope at zero signal, and not through the fitted slope, which reads up to 15% higher at ff_hot.
- The readings subtract the preset by the charge sharing of tt at its trim code, which the sized file carries as predicted.charge_sharing. The preset residual at ff_hot is therefore set by the difference between the two corners' charge sharing.

The ratio must be at least 1.15 times 20,000 / 30, which is what the linear_range and ENC rows need together, with our noise margin. The sized file gives each corner's whole ENC as enc_e and its linear span as linear_span_e.

The settling uses the output conductance without the feedback through the floating diode, which is the slower case.

## Result on the current layout

No candidate of the grid holds every condition. The committed design holds all of them but headroom and span_over_noise. Full scale at the window's upper edge would use 0.987 of the linear OW span at ss_cold. The span of 25,060 e at ss_cold over the far pair's predicted ENC of 34.5 e at ff_hot is 726, against 767. MIN's flicker noise sets most of that ENC, and doc/noise.md records the attempts to lower it. It keeps the geometry of the fixed-VRST design, with MIN of two 1.0/0.5 units, loads of 0.42/3.0, a 1.0/0.5 memory switch, a reference current of 28.7 uA and a 1 uA sink of 8/2. The predicted VRST is 1.094 V at tt, 1.187 V at ss_cold and 0.994 V at ff_hot.

The demands pull apart at ss_cold.

- Cin is 14.5 to 17 fF, of which the wiring (4.3 fF), the diode (4.0 fF), CINJ (2.6 fF) and MRST (0.3 fF) do not depend on the sizing. The target of 15.5 uV/e therefore needs A of 2 to 2.5.
- At ss_cold MIN works near threshold, and A falls as the signal pulls the diode down. Designs with A near 1 reach about 0.6 V of linear OW span, while designs with A above 2 reach 0.35 V up to the 0.58 V of the committed design.
- In the committed design, full scale at the window's upper edge needs 0.57 V of OW swing at ss_cold, because charge sharing (0.817) and the follower pass only 0.57 of it to the column. The follower's small-signal gain at a reset cell's read level is 0.70 there, because the read level sits only 0.16 V above the floor.
- With long loads the amplifier works in moderate inversion at ff_hot, so removing one MIN unit lowers the gain there by less than the trim can recover. The solver therefore holds the fault only at tt and ss_cold.

The headroom condition is stricter than the column's linear range, because the follower's gain rises with OW and makes up part of the amplifier's compression. The linear range at ss_cold is 25,000 e in the crossing study's final run, and at least 20,000 e at every one of its 40 crossings (doc/crossings.md).

We made four attempts at the headroom condition.

| attempt | design space | headroom | what else failed |
|---|---|---|---|
| 1, commit b456d59 | fixed VRST of 0.80 to 1.40 V, the grid above with a 2/2 sink | 1.105 | nothing |
| 2, commit 1e950fd | the reference current in place of VRST, the grid above with a 2/2 sink, five corners | 1.043 | nothing |
| 3 | as 2, with MIN of 0.6, 0.8, 1.0, 1.2 or 1.6 um and loads of 1.5, 1.9, 2.5, 3.0 or 4.0 um | 0.996 | follower_floor, 1.101 V against 1.105 V |
| 4, this design | as 2, with the 8/2 sink and the five sizing crossings | 0.987 | nothing |

Attempt 3 ran `arupix size` on a copy of the package with the wider grid, and chose MIN of two 0.6/0.5 units, loads of 0.42/4.0 and 23.9 uA. It came at the cost of the follower floor, and the floorplan draws no load longer than 3.0 um. In attempt 4 the wider sink lowers the follower floor by 43 to 56 mV, and the lower floor leaves the follower more gain at a reset cell's read level. Its figure of 0.987 is the best of the four. A wider span needs A near 1, which the Cin of 15 to 17 fF does not allow at the target gain. The condition stays unmet, and `arupix:sizing` stays on signoff/pending with its figure.

The solver's predicted gains of the committed design at the trim code were held against the gain bench, in the sign-off run of this change at the locked corners and in the crossing study's final run at the two crossings. They agree within 1.5%.

| corner | predicted gain at the trim code, uV/e | measured | predicted linear range, e | measured |
|---|---|---|---|---|
| tt | 15.12 at code 1 | 15.02 at code 1 | 26,500 | 25,000 |
| ss_cold | 15.52 at code 0 | 15.37 at code 0 | 25,580 | 25,000 |
| ff_hot | 15.88 at code 1 | 15.72 at code 1 | 27,770 | 26,667 |
| fs_cold_low_supply_high_cap | 14.65 at code 0 | 14.46 at code 0 | 24,390 | 25,000 |
| fs_hot_low_supply_high_cap | 14.02 at code 0 | 13.82 at code 0 | 29,540 | 30,000 |

The planted fault fares worse than the solver predicts. In the fault check of the clean-clone CI run of commit a88edc0, the faulted pixel's code-0 gain was 14.86 uV/e at tt against the 14.31 predicted, inside the window at 4.1%. The fault was caught at ss_cold alone, where the trim error reached 10.7%.
