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
| column sink | 2 / 2 at 1.0, 1.5 or 2.0 uA |
| VRST | 0.80 to 1.40 V in 50 mV steps |
| CM | the 8.88 x 4.16 um slot of the floorplan |

MRST, MW2, MIR, MRD and CINJ keep their sizes. All geometries of a corner, and the column sampler of the noise bench, are characterised in one device_tables run, which takes about 160 s a corner on this machine, with the three corners in parallel.

## Procedure

The write amplifier's DC transfer from PD to OW is solved from the tables for each geometry and trim code, by stepping the stack current and solving each node in turn. It agrees with a DC sweep of the extracted pixel at ss_cold within 1 mV. The signal is swept from the reset level downward, with the charge taken as the integral of Cin, Miller terms included, over the diode's swing.

- The linear span is the largest OW swing from the reset level whose fit against charge, over the points up to it only, keeps every point within 2% of that swing. For the hand-sized design that preceded the solver, at ss_cold and code 0, it gives 0.115 V, which is the OW swing of the 6,667 e linear range that the gain bench measured there.
- The column gain is the slope of the CDS reading against charge over its linear range, up to 30,000 e, as the gain bench fits it. The reading passes the charge-shared cell level through the follower's DC transfer. The small-signal gain at the reset level reads up to 15% low at ff_hot, where OW sits low at reset and A rises with the signal, so the trim decisions use the fitted slope.

VRST is chosen from a transient of the RST release and the first write slot, run on the stand-ins in one ngspice process a corner. The diode level just before SAMPLE0 opens is where every gain is predicted. The release pulls the diode down, and the rising write lines lift it again through MIN's gate-drain capacitance, so at VRST 1.1 V the diode sits 3 to 9 mV above VRST at sampling.

The search runs in two passes.

1. A screen of every geometry and VRST at each corner, with the smallest memory switch and the largest sink current. The release transient runs at three VRST levels and its offset is fitted over VRST. Charge sharing, the follower gain and the noise come from predict at code 1, and every code gets its own signal sweep.
2. An exact pass of the chosen geometry and VRST, with a release transient of each code and memory switch, predict's figures and a signal sweep for every code, switch and sink current, and the settling at the top of the range.

The screen keeps the candidate whose worst condition has the greatest ratio of figure to limit. The exact pass then takes the least memory switch that settles and the greatest sink current whose follower floor stays under the reset level at ss_cold.

## Conditions

| condition | figure | holds when |
|---|---|---|
| headroom | share of the linear span at ss_cold that 20,000 e at 1.06 times the target gain uses, at ss_cold's trim code | at most 0.85 |
| follower_floor | OW at the reset level at ss_cold against the OW at which the column sink reaches 2 I / gm | OW is above it |
| span_over_noise | linear span at ss_cold over the whole ENC at ff_hot, both in electrons | at least 1.15 x 20,000 / 30 |
| linear_range | least column linear range of any corner at its trim code | at least 20,000 e |
| settling | (Cstray + CM) / gout plus Ron CM with OW at the top of the range at ss_cold | at most 15 ns |
| plate_fits | CM against the slot and the kit's least side | inside |
| trim_span | least ratio of code 0 to code 3 gain against the greatest corner ratio of any one code | greater |
| trim_step | widest step between codes, as a share of the target | at most 0.12 |
| trim_window | worst distance from the target of the code that the trim solver would pick, the nearest among those whose linear range reaches 20,000 e | at most 4% |
| load_switch_ratio | MW1's W/L over the whole load's at code 3 | at least 4 |
| min_fault | greatest code-0 gain at tt and ss_cold with one MIN unit removed, where the planted fault must fail the trim window | under the window |

The span_over_noise condition compares electrons with electrons, because the two corners have different write gains and only the column gain is trimmed to the target.

- The linear span is the charge at the end of the linear OW span at ss_cold and its trim code.
- The noise is predict's whole ENC of a CDS pair at ff_hot and its trim code, whose header takes the low capacitor corner. It carries the write terms, the preset residual and the readout of the noise bench's column, with the devices in triode at 4kT gds (doc/prediction.md). It is referred through the small-signal column gain at the reset level, which is the slope at zero signal, and not through the fitted slope, which reads up to 15% higher at ff_hot.
- The readings subtract the preset by the charge sharing of tt at its trim code, which the sized file carries as predicted.charge_sharing. The preset residual at ff_hot is therefore set by the difference between the two corners' charge sharing.

The ratio must be at least 1.15 times 20,000 / 30, which is what the linear_range and ENC rows need together, with our noise margin. The sized file gives each corner's whole ENC as enc_e and its linear span as linear_span_e.

The settling uses the output conductance without the feedback through the floating diode, which is the slower case.

## Result on the current layout

No candidate of the grid holds every condition. The committed design holds all of them but headroom, where full scale at the window's upper edge would use 1.11 of the linear OW span at ss_cold. The demands pull apart at ss_cold.

- Cin is 14.5 to 17 fF, of which the wiring (4.3 fF), the diode (4.0 fF), CINJ (2.6 fF) and MRST (0.3 fF) do not depend on the sizing. The target of 15.5 uV/e therefore needs A of 2 to 2.5.
- At ss_cold MIN works near threshold, and A falls as the signal pulls the diode down. Designs with A near 1 reach about 0.6 V of linear OW span, while designs with A above 2 reach 0.35 to 0.5 V.
- Full scale at the window's upper edge needs 0.52 to 0.54 V of OW swing at ss_cold, because charge sharing and the follower pass only 0.61 to 0.63 of it to the column. The headroom condition therefore asks for 0.61 to 0.64 V of span.
- A higher VRST buys span at ss_cold, but it leaves OW low at ff_hot, where the follower then compresses the column reading of code 0 before 20,000 e.
- With long loads the amplifier works in moderate inversion at ff_hot, so removing one MIN unit lowers the gain there by less than the trim can recover. The solver therefore holds the fault only at tt and ss_cold.

With the whole ENC in the noise condition, `arupix size specs/faps_sky130.yaml` chose the same geometry, VRST, memory switch and sink as with the write and preset terms alone. span_over_noise reads 809.8 against its limit of 766.7, from 20,800 e of linear span at ss_cold over a whole ENC of 25.68 e at ff_hot. That ENC lies above the 25.5 e that 15% below 30 e allows, and the condition holds because the linear span exceeds 20,000 e.

The headroom condition is stricter than the column's linear range, because the follower's gain rises with OW and makes up part of the amplifier's compression. The first solver design (VRST 1.1 V) was drawn and run on the extracted layout. Its predicted gains were 1 to 2% above the gain bench's at every corner and code, and its predicted linear ranges at the bench's codes were 27,200, 16,000 and 29,600 e against 26,667, 16,667 and 30,000 e measured in steps of 1,667 e.

The committed design was run on its own extracted layout in the sign-off run of commit b48e935. The gain bench's figures at the chosen codes came within 2% of the predicted ones.

| corner | predicted gain at the trim code, uV/e | measured | predicted linear range, e | measured |
|---|---|---|---|---|
| tt | 15.07 at code 1 | 14.82 at code 1, and 16.02 at code 0, which the bench chose | 29,950 | 30,000 |
| ss_cold | 15.56 at code 0 | 15.29 | 21,320 | 21,667 |
| ff_hot | 15.20 at code 1 | 15.17 | 25,000 | 30,000 |

The solver and the bench chose different codes at tt. Both codes lie within the window there, at 2.7% and 3.3%, and the predicted gain of code 0 was 16.30 against 16.02 measured.

The planted fault fared worse than the solver predicted. In the fault check of that run, the faulted pixel's code-0 gain was 14.68 uV/e at tt against the 14.28 predicted, inside the window at 5.3%. The fault was caught at ss_cold alone, where the trim error reached 10.5%.
