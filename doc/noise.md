# Noise and hold droop

The FAPS pixel is held by two rows that the gain benches do not reach. ENC after CDS is the budget that set CM, the OW capacitance and the amplifier gain, and the row holds it at 30 e rms at every corner. The hold droop row holds the change of a stored sample over 100 us of hold at 300 e at 27 C. The noise bench `arupix noise` and the droop bench `arupix droop` measure them on signoff's extracted pixel at the code that the corner's gain sweep chose, and both print that code.

## Noise bench

### Schedule

arupix/benches/noise.py simulates 61 bursts a corner. Each burst resets the diode, writes all ten cells in pulsed mode with no charge, holds for 100 ns and reads every cell out at 1 MHz, with the burst timing of the pixel spec. Cell 0 holds the reset level as in operation, and with no charge every other cell holds it too. The pairs (0, 1), (2, 3), (4, 5), (6, 7) and (8, 9) are therefore five reset and zero-signal pairs a burst. They are independent, because each cell samples its own write noise and reads out through its own column samples, while the diode's reset noise is common to the whole burst and leaves the pair.

A reading in use takes cell k against cell 0, so cells up to 900 ns apart are subtracted. The bench therefore also forms the far pair, cell 9 against cell 0, once a burst. Neighbouring cells share most of the input transistor's flicker noise, and cells 900 ns apart share less of it, so the far pair is the noisiest reading. Its count sets the bench's length.

A burst runs as two ngspice processes. The write run covers the reset and the write slots and steps at 0.2 ns. The read run starts from the write run's final node levels through .ic and steps at 2 ns, because the column moves at a few megahertz. The next burst starts from the read run's final levels. A first burst with every source silent gives the levels at which each phase's operating point is taken.

### Sources

Every device, or group of equal devices in parallel, has one noise current between its drain and source. Its density is taken in each phase from the same extracted netlist, in a run of its own with the lines at their levels in that phase and the floating nodes held at their levels in the silent burst through 1 GOhm.

- A device in saturation takes the kit's .noise density. The bench injects a test current between the device's nets, and the device's own .id noise at that pair of nets over the impedance that .ac gives there is its current density.
- A device in triode takes 4kT gds of its .op point, because the kit's .noise reads a fully-on nfet_g5v0d10v5 low or negative. A triode device is one whose VDS is under its VDSAT.
- Every device also carries the flicker part of its .noise density, the kit's 1overf vector on sky130. The bench reads it at 1 MHz and 100 MHz in the same run and takes the power law through the two.

| group | nets | noisy in | sized by, at every corner |
|---|---|---|---|
| MRST | VRST, PD | reset and preset | 4kT gds |
| MIN | NI, GND | write slots and presets | kit .noise |
| MW2 | OW, NI | write slots and presets | 4kT gds |
| MW1 | NL, OW | write slots and presets | 4kT gds |
| MBI and the active trim units | VDD, NL | write slots and presets | kit .noise |
| MSk | OW, Sk | its write slot and its read slot | 4kT gds |
| MIR | VDD, SF | read slots | kit .noise |
| MRD | SF, COL | read slots | 4kT gds |
| column sink and its reference | COL or its gate, GND | read slots | kit .noise |
| each column sampler | COL, its hold capacitor | its tracking window | 4kT gds |

The bench log lists each group's density in each phase with the kit's .noise and 4kT gds beside it. Cell 0's memory switch stands for every memory switch, because the cells are equal instances at equal levels. A device is silent outside the phases in the table, where it is off or its node is isolated from every reading.

Each source draws a Gaussian value at every step from a generator of fixed seed and interpolates linearly between them, as trnoise does. This is the thermal part. The deviation is set so that the one-sided density at low frequency, 2 sigma^2 T for a step T, equals the phase's density. An XSPICE file source plays the values. We did not use trnoise itself, because ngspice draws its values from a seed that neither .options seed nor setseed fixes, so two runs of one deck differ. trrandom repeats with setseed, but it holds each value and sets a breakpoint at every step, after which ngspice takes four or five steps, which made a burst about four times as long to simulate.

A group with flicker adds a flicker sequence to its source, drawn from a second generator of the same seed, so that the thermal values of a seed do not change. White Gaussian values are shaped in frequency to the group's power law over a length of at least 10 us, which puts the sequence's lowest frequency at 100 kHz or below, and the first values that the run needs are kept. The sequence is scaled in each window by the root of the phase's flicker density at 1 MHz. A group keeps one sequence through all its windows of a run, so that MIR's flicker in the two column samples of a read slot is the same process, and it takes the exponent of the phase where its flicker is strongest. Every group on sky130 falls as f^-0.89, the exponent of the kit's card. The write run and the read run of a burst draw their sequences apart, which loses only the flicker that both runs would share, below about 100 kHz.

A switch's source fades at the end of its window with the square root of its conductance, which falls with the overdrive over the part of the gate's 1 ns edge that the overdrive takes of the supply. A source cut off while its switch still conducts loses its noise from the cell within a fraction of a nanosecond, and one held at full density through the edge charges the open cell as a random walk. Each of the other sources runs on through the edge of the line that ends its window.

The write noise that the sources put on the cells does not depend on the step. With only the memory switches noisy at ff_hot, the variance of the written levels over 12 bursts was 3.19e-8, 2.96e-8 and 2.73e-8 V2 at steps of 0.2, 0.1 and 0.05 ns, each with 13% standard error, and 3.1e-8 V2 from predict's switch term scaled to 4kT gds.

### Column sampling

The bench's column is the 200 fF load and the mirror sink of the other pixel benches, with two sample-and-hold branches. Each is an nfet_g5v0d10v5 of 0.42 / 0.5 um from COL to a hold capacitor of 1 pF, the value that the pixel spec gives in column.hold_capacitance_ff. The first branch tracks from READ's rise to the first column sample, and the second from SAMPLE's rise to the second. A reading is the second held sample less the design's preset share, 1 - 0.8055, of the first.

The first branch tracks for 150 ns against a time constant of about 50 ns with the follower at 1 uA, so a few percent of the previous held value stays in the first sample. A 0.42 / 2.0 um sampler left 15% there, and the preset noise then reached the readings, because the first sample no longer matched the preset share.

### Pairs and referral

The ENC is the rms of the pair differences about the mean of each of the five pair positions, over 300 degrees of freedom, divided by the slope of the gain sweep over its first two steps, 0 to 3,333 e, at the same corner and code. The mean of a position holds the deterministic part of that pair, which is largest for pair (0, 1) because cell 0 is the first cell read after the hold. The standard error of the rms is the rms over the square root of twice the degrees of freedom, 4.1%.

The far ENC is the rms of the difference of cell 9 and cell 0 about its mean over the bursts, over 60 degrees of freedom, referred by the same slope. Its standard error is 9.1%. The project's row enc_cds_far in signoff/faps_sky130.toml holds it to the limit of enc_cds at every corner.

The bench prints enc_cds_e with the number of pairs, the degrees of freedom, the rms, its standard error, the zero-signal slope, trim_code, and the rms and mean of each pair position. It prints enc_cds_far_e with the far pair's mean, count, degrees of freedom, rms and standard error. The count of bursts is the bench's length, and the far pair sets it. A burst takes about 5.5 core-seconds, almost all of it in ngspice. 81 bursts took 9.1 to 9.8 core-minutes a corner, 40 core-minutes in all, which left no room in a CI run of 60 minutes on 2 cores, so the bench runs 61.

### Prediction

predict's equations carry the write terms of the two-pole sampling network, with MIN's flicker weighted by the spacing of the pair, the preset residual that the first sample leaves, the readout of one reading through the column sampler, and the reset term, which the pair removes. The noise bench prints the whole ENC that they give at its own trim code for neighbouring cells and for the far pair, and each term alone, from the same extracted netlist and device tables. doc/prediction.md describes the terms. The project's row noise_prediction in signoff/faps_sky130.toml holds the bench's ENC of neighbouring cells within 0.7 to 1.4 times the prediction at every corner, so a term counted twice or left out fails it. The far pair's ratio, enc_far_over_predicted, is printed and held by no row.

### Checks of the measures

| check | test |
|---|---|
| a density held or interpolated at a step T has 2 sigma^2 T at low frequency | `test_sigma_gives_the_density_at_low_frequency` |
| a file source of a known density into R parallel C gives S R / 4C within 10% | `test_a_file_source_gives_its_density` |
| the transient's write noise of MIN and the load on the cells, on the schematic at tt, within 35% of .noise of the write phase integrated on cell 0 | `test_write_noise_against_noise_integration` |
| a unit just inside and just past VDSAT, a reversed unit, mixed groups, and a saturated unit whose kit density is negative or missing | tests/test_noise.py |
| the windows, the switch fade and the fixed seeds | tests/test_noise.py |
| the rms about the position means, both orders of the bursts, one burst short of 200 degrees of freedom, and missing or garbled readings | tests/test_noise.py |
| the far pair's rms about its mean, both orders of the bursts, a change in another cell, one burst short of 60 degrees of freedom, and short or garbled readings | tests/test_noise.py |
| a flicker sequence has its density at 10, 100 and 500 MHz within 10% over 100 sequences | `test_a_flicker_sequence_has_its_density` |
| the exponent from the two frequencies, a group without flicker, and a flicker that is missing, negative, at one frequency only or outside 0 to 2 | tests/test_noise.py |
| a group keeps the exponent of its strongest phase, in both orders, and flicker leaves the thermal values of a seed as they were | tests/test_noise.py |
| MIN's flicker alone on the differences of cells one slot apart, on the schematic at tt, within 35% of .noise of the write phase weighted by 2 sin^2(pi f dt) | `test_write_flicker_against_noise_integration`, a listed miss |
| the zero-signal slope on synthetic points, and against the small-signal column gain of .ac | tests/test_gain.py, the second a listed miss on the schematic |

On the schematic at tt the test's transient gave 8.03e-8 V2 against 8.22e-8 V2 from .noise, 0.98 times. The same functions on a copy of signoff's extraction at ff_hot gave 8.26e-8 against 7.95e-8 V2, 1.04 times.

The flicker check misses. With MIN's flicker alone, the same calls gave 1.82e-7 V2 for cells one slot apart against 1.29e-7 V2 from .noise, 1.41 times, and 1.11e-7 against 1.67e-7 V2 for cells 9 and 0, 0.66 times over 24 bursts. In the transient the half variance of the difference of cell k and cell 0 stays near 1.7e-7 V2 for every k from 1 to 9, where .noise rises with the spacing. The flicker sequence alone, through a single pole in Python, gave 1.02 and 1.10 times the weighted integral at the two spacings, so the synthesis holds and the difference lies in the transient of the pixel. Gating MIN's source through the whole write run instead of slot by slot moved the variance by under 1e-4 of itself. We have not found the cause. The whole bench and the equations agree at the locked corners (see Results), so the bench's ENC of neighbouring cells may carry up to about 0.4e-7 V2 more of MIN's flicker than .noise gives.

### Results

The figures come from the sign-off run of the clean-clone CI run of this change, `signoff run signoff/faps_sky130.toml`, in build/signoff/faps_sky130/spec/noise/CORNER/command.log. fs_cold is the project's corner of the slowest NMOS (doc/crossings.md).

| corner | code | zero-signal slope, uV/e | ENC, e | standard error, e | predicted, e | ratio | far ENC, e | standard error, e | predicted, e | ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 14.71 | 31.54 | 1.29 | 31.10 | 1.014 | 34.38 | 3.14 | 33.63 | 1.022 |
| ss_cold | 0 | 14.76 | 28.88 | 1.18 | 29.05 | 0.994 | 31.73 | 2.90 | 31.69 | 1.001 |
| ff_hot | 1 | 15.55 | 33.43 | 1.36 | 31.96 | 1.046 | 35.48 | 3.24 | 34.33 | 1.033 |
| fs_cold | 0 | 13.87 | 29.71 | 1.21 | 29.66 | 1.002 | 32.87 | 3.00 | 32.29 | 1.018 |

- enc_cds fails at tt and ff_hot, and enc_cds_far fails at every corner. Both rows stand on signoff/pending with these figures.
- The same design gave 23.00, 20.21, 25.72 and 20.68 e in the sign-off run of commit 8927a83, whose bench carried channel noise alone. MIN's flicker therefore adds about 22 e in quadrature to the neighbouring cells and 26 e to the far pair at tt.
- The corners share the seeds of their sources, so their sampling errors move together. The first 41 bursts gave the far pair 26.5 to 28.5 e at every corner, and 81 bursts gave 31.00 to 34.22 e.
- MIN's flicker density at the write bias is 1.53e-22 A2/Hz at 1 MHz at tt, 54 times its channel density there. The predicted write term is 29.9 e of the 31.1 e at tt, and the readout 8.7 e.
- The paper's figure is 15 e rms, simulated for the FAPS pixel of "FAPS: A CMOS Sensor with multiple storage", section 2, whose write gain is 32 uV/e. Our write gain is A q / Cin, 22.4 uV/e at tt, because Cin is 15.8 fF, and ENC falls with the write gain at a fixed noise on the cell.

### Attempts

The mend must lower MIN's flicker referred to the diode while it keeps the write amplifier, the trim load, the ten cells, the 25 um pitch and every row that holds now. The gate-referred flicker falls with MIN's gate area, but the gate and its Miller share add to Cin and lower the write gain A q / Cin. At 28.7 uA a MIN of 1 um or longer cannot reach the 22.4 uV/e of write gain that the column target needs, and a MIN of 0.75 um needs loads of 4.8 um or more, where the floorplan draws loads up to 3.33 um in the 25 um pitch. Only MIN geometries near the present one can therefore be drawn.

We estimated the far pair of each candidate from a write-phase .noise of its schematic, with the thermal and flicker densities of each device weighted by 4 sin^2(pi f dt) for the 900 ns of cells 9 and 0, and with the readout and preset terms of the present design. This estimate lies within 0.6 e of the present design's bench figures of 61 bursts, and 1.0 to 1.7 e above those of 81 bursts. The candidates that the pitch draws ran the gain and settling benches on the schematic with the solver's wiring loads, and the layouts of attempts 2 and 3 passed signoff's DRC and LVS.

| attempt | MIN units, W/L um | reference, uA | loads, um | far pair estimate at tt, ss_cold, ff_hot, fs_cold, e | what failed |
|---|---|---|---|---|---|
| present | 2 of 1.0/0.5 | 28.7 | 0.42/3.0 | 34.3, 32.3, 35.9, 33.0 | bench 34.38, 31.73, 35.48, 32.87 |
| 1 | 2 of 1.4/0.5 | 28.7 | 0.42/2.65 | 32.7, 30.4, 34.8, 31.2 | ff_hot, estimate only, the widest unit the floorplan draws |
| 2 | 4 of 1.0/0.5 | 28.7 | 0.42/2.8 | 31.7, 29.3, 34.0, 29.9 | ff_hot, the follower margin of -20 mV and a trim error of 11.2% at fs_cold |
| 3 | 2 of 1.2/0.6 | 19.9 | 0.42/3.33 | 31.5, 29.1, 33.5, 29.7 | ff_hot, a trim error of 8.3% at fs_cold against the 6.69% of the present design |
| 4 | the solver, with 1.2/0.6 and 3.33 um loads on its grid | | | | it chose 2 of 0.8/0.5 with 3.3 um loads, whose span_over_noise is 743 and whose follower floor misses by 5 mV |

- With 13.8 uA, attempt 3's geometry lost the linear range at ss_cold (18,333 e), and a MIN of 2 of 1.39/0.6 at 19.9 uA missed the trim window by 8.3% at fs_cold, as attempt 3 did.
- Geometries that the pitch cannot draw do not reach the row at ff_hot either. A MIN of 2 of 1.4/1.0 at 19.9 uA needs loads of 10.3 um and is estimated at 31.4 e at ff_hot, and its OW falls to 0.48 V at ss_cold.
- The channel noise alone gives 25.7 e at ff_hot, so the far pair there leaves MIN's flicker about 17 e. No attempt comes near that.

We kept the present geometry. The far pair misses the row at every corner, and the neighbouring cells miss it at tt and ff_hot.

### Limits

- A flicker sequence has no flicker below its inverse length, 100 kHz or less, and the write and read runs of a burst draw theirs apart.
- The predicted ENC carries the flicker of MIN alone. The load's and MIR's flicker is in the bench and not in the equations.
- Shot noise of the diode's leakage and the noise of the hold capacitors' switches when they are off are not in the bench.
- The predicted ENC leaves out MRST's noise in the preset and the memory switch's noise in the read slot, which the bench carries.

## Hold droop

The hold_droop row holds droop.hold_e at 300 e or less at 27 C at every process corner. The droop bench `arupix droop` writes one burst on signoff's extracted pixel, holds it for the pixel spec's hold_us and reads it out, and compares the readings with those of the same write read at once. It also gives the droop at 85 C, which the datasheet needs, and a leakage estimate beside it.

### Schedule

arupix/benches/droop.py builds both runs with the Schedule of arupix/benches/burst.py and simulates them with run_schedule, as the gain sweep does. Each run resets the diode and writes a whole burst in pulsed mode.

- Cell 0 holds the reset level.
- A photocurrent pulse in the quiet gap of slot 0 brings cell 1 to 10,000 e, and a second pulse in slot 1 brings cell 2 to full scale, the binding linear-range row's minimum of 20,000 e.
- Cells 3 to 9 are written with no further charge and hold the full-scale level, as a burst leaves them.

The immediate run reads right after the last write slot. The held run first holds for hold_us, 100 us, with every line at its hold level. Both runs read cells 0, 1 and 2 in that order, because the readout of a pixel in operation starts with cell 0.

We write the whole burst because an unwritten cell sits near 0 V, where its switch conducts to OW at 85 C. In a first version with cells 3 to 9 unwritten, OW fell by 0.9 V during the hold at ff_hot, and the readout then lost two thirds of the droop.

### Referral

A reading is the second column sample less the preset's share of the first, as in the gain sweep. The droop of a cell is its held reading less its immediate reading, divided by the column gain. The trim code and the gain are those of the corner's shared trim sweep (PixelBench.trim()), so the bench runs at the code that the gain bench chooses at the same corner, and `--code N` only picks another code's gain from the same sweep.

| figure | meaning |
|---|---|
| mid_droop_e, full_droop_e | signed droop of the 10,000 e and full-scale cells at the header's temperature, with _uv giving the change at the column |
| hold_e | the larger magnitude of those two, so that a droop of either sign is judged against the row's max |
| reset_droop_e | the change of cell 0, the first cell read after the hold, reported apart |
| mid_85c_droop_e, full_85c_droop_e, hold_85c_e | the same at 85 C |
| mid_85c_hand_e, full_85c_hand_e, hold_85c_hand_e | the leakage estimate at 85 C |
| read_transfer | column reading per volt of storage level, from the mid and full-scale cells of the immediate run |
| hold_points | time points that the hold took in the held run |

The 85 C runs use the corner's header with its .temp line set to 85. They are referred through the same column gain as the 27 C runs, and the bench prints a line that says so.

Cell 0 is kept out of hold_e because its change belongs to the readout and not to the stored charge. The follower's source node floats while READ is low and charges through MIR during the hold. When READ rises in the first read slot, that node pulls the preset level of OW down by 22 to 25 mV. The first column sample takes up most of this, but the preset-share correction uses the design's predicted charge sharing, and the rest moves cell 0's reading by 16 e at tt and 35 e at ss_cold. The reads that follow start from a refreshed follower, and their preset levels agree with the immediate run to a few microvolts. Note that cell 0 is the CDS reference of every cell, so this change reaches every CDS output after a long hold.

### gmin

ngspice places gmin across every junction, 1e-12 S by default, which drains a storage node at 1.2 V by 1.2 pA. The bench sets `.options gmin=1e-15` in every run, and each run's title line names its gmin.

As the second simulation of R11, we ran the bench's pair at the default gmin on the extracted pixel at each corner's 27 C header, with measure_droop of arupix/benches/droop.py called from Python and a run folder of its own per corner. The droop grows by gmin times the cell's written level times 100 us over the node capacitance, referred through the read transfer and the column gain, to within 2.1%.

| corner | mid droop at default gmin, e | its growth, e | gmin V t / C, e | full droop at default gmin, e | its growth, e | gmin V t / C, e |
|---|---|---|---|---|---|---|
| tt | -54.80 | -54.49 | -54.47 | -67.57 | -67.45 | -66.17 |
| ss_cold | -51.11 | -50.85 | -51.00 | -62.42 | -62.32 | -61.23 |
| ff_hot | -69.26 | -68.89 | -68.50 | -83.54 | -83.41 | -81.66 |

### Step control

1 e is about 15 uV at the column, so both the write and the read must be resolved to a small fraction of that. At ngspice's default tolerances the readings moved by more than 1 mV between a 1 ns and a 0.2 ns maximum step, most of it from the RST release at the start of slot 0. A 1 ns maximum step through the hold would also take 100,000 steps.

The bench therefore runs at reltol 1e-6 and trtol 1 with Gear's method, and lets the truncation-error control set the steps. The maximum step is a hundredth of the hold, 1 us, in both runs. The write and read slots then take about 10,700 time points, and the hold takes about 170. Trapezoidal integration at these tolerances stopped with a time step too small on a READ edge after the hold at tt, and trtol 0.3 stopped the same way in three of six corner and temperature runs at the bench's step, so neither is used.

We ran the immediate read on the extracted pixel at each corner's 27 C header with maximum steps of 1, 10, 100 and 1000 ns, with read_out and measure_droop of arupix/benches/droop.py called from Python, each run in a folder of its own per corner and step. The largest spread of a reading, referred through the corner's column gain, is given below. The pair with a 10 ns maximum step moves the droop of the mid and full-scale cells by at most 0.012 e against the bench's step.

| corner | cell 0 spread, e | cell 1 spread, e | cell 2 spread, e |
|---|---|---|---|
| tt | 0.054 | 0.082 | 0.070 |
| ss_cold | 0.055 | 0.066 | 0.082 |
| ff_hot | 0.037 | 0.018 | 0.091 |

The same calls ran hand_check at 27 C. At 27 C the storage nodes leak 1.0 to 1.6 fA, almost all of it gmin, which the leakage estimate below puts at 0.06 to 0.09 e. The simulated 27 C droops of the mid and full-scale cells lie 0.03 to 0.30 e beyond that estimate, so we take 0.3 e as the bench's numerical floor, three orders below the row.

### Leakage estimate

The hand check is a .op of the extracted pixel in the hold state. Each storage node is held at its written level by a voltage source, every line is at its hold level, and OW is held at its mean level over the held run. The current into each source is the node's leakage, and a .ac at 1 MHz through the same sources gives the node capacitance, CM with the switch junction and the wiring, with every storage node moving together. The estimate is the leakage times the hold over that capacitance, referred through the read transfer and the column gain.

At 85 C the leakage is 185 fA at every process corner and hardly moves with the level or with OW between 1.0 and 1.8 V. The bench prints the estimate of each cell beside the simulated droop.

### Checks of the measures

| check | test |
|---|---|
| a droop of 300.1 e in either direction reads past the row through referred_droop and hold_figure, and 299.9 e does not | tests/test_droop.py |
| the larger magnitude is picked from unequal droops in both orders and of both signs, and cell 0 stays out of hold_e | tests/test_droop.py |
| a missing or garbled column, storage or OW vector, a column sample outside the run, a missing or garbled leakage point, a header without one .temp line, and a non-finite droop or gain all fail | tests/test_droop.py |
| on the schematic at ff_hot (85 C) the droop of the mid and full-scale cells lies within 30% of the leakage estimate | tests/test_droop.py |
| on the schematic at tt the default-gmin droop grows by gmin times the level times the hold over the node capacitance, within 30%, and the title lines name the gmin | tests/test_droop.py |
| on the schematic at tt the droop moves by less than 0.1 e when the pair runs at a 10 ns maximum step | tests/test_droop.py |
| on the schematic at tt the immediate readings at a 1 ns and a 1 us maximum step agree to 0.1 e | tests/test_droop.py, a listed miss at 0.18 e |

The schematic's switches carry no junction areas, so its storage leakage at 85 C is about 11 fA against 185 fA on the extracted pixel. Its droop at ff_hot was 0.894 e against an estimate of 0.814 e.

### Results

The latest figures come from the sign-off run of the change that holds RST high through the hold, in build/signoff/faps_sky130/spec/droop/CORNER_temp_27/command.log. The diode now sits at VRST through the hold, and the droop moved by at most 0.07 e at 27 C.

| corner | code | hold_e | reset_droop_e | hold_85c_e | hold_85c_hand_e |
|---|---|---|---|---|---|
| tt | 1 | 0.344 | 9.5 | 9.48 | 9.45 |
| ss_cold | 0 | 0.281 | 33.9 | 8.36 | 8.23 |
| ff_hot | 2 | 0.315 | -9.4 | 10.83 | 10.78 |
| fs_cold | 0 | 0.282 | 34.7 | 8.78 | 8.63 |

The figures below come from the sign-off run of commit c416bc8, `signoff run signoff/faps_sky130.toml`, in build/signoff/faps_sky130/spec/droop/CORNER_temp_27/command.log, where signoff runs the row at each process corner at 27 C.

| corner | code | column gain, uV/e | mid droop, e | full droop, e | hold_e | reset_droop_e | hold_85c_e | hold_85c_hand_e | core seconds |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 16.04 | -0.281 | -0.110 | 0.281 | 9.8 | 8.90 | 8.80 | 13.9 |
| ss_cold | 0 | 14.77 | -0.263 | -0.076 | 0.263 | 37.3 | 8.44 | 8.32 | 31.8 |
| ff_hot | 2 | 15.01 | -0.331 | -0.150 | 0.331 | -8.9 | 10.87 | 10.82 | 32.5 |

- The core seconds at ss_cold and ff_hot include the trim sweep at their 27 C headers, 17.5 and 18.4 s.
- Every 27 C droop is a loss of under 0.4 e, within the numerical floor. The row passes by three orders.
- At 85 C both cells lose 8 to 10 e, and the simulation agrees with the leakage estimate within 2%.
