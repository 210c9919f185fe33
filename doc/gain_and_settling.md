# Gain, trim and settling benches

The pixel's column gain, its linear range and its write settling are measured on signoff's extracted pixel at every corner, at the trim code that the gain sweep chooses there. This note describes the burst schedules, the measures and the trim solver. The figures are in the section Results.

## Burst schedules

arupix/benches/burst.py builds the row lines of a run of bursts slot by slot from the burst timing in the pixel spec, so that every bench uses the same edges as the transient proof. A write slot is the pulsed mode of "Arupix architecture", section Operation. WRITE_LOAD and WRITE_INPUT rise at the start of the slot, SAMPLEk is high from 5 to 85 ns, and WRITE_INPUT falls 5 ns before WRITE_LOAD. A read slot presets OW for 200 ns with RST high and reads the cell at 1 MHz, with column samples at 350 and 950 ns.

RST falls at the start of a burst's first write slot and rises again at the end of its last one, `burst.reset_after_burst_ns` later, which both pixel specs set to 0. It stays high through the hold and the readout, so the diode sits at VRST whenever it is not integrating. The SG13G2 diode leaks 16 to 285 pA from -20 to 85 C whatever its area, and with RST low through a 100 us hold it fell by 0.43 V at 27 C and to ground at 85 C.

The signal reaches the diode in the quiet gap at the end of a slot, 1 ns after WRITE_LOAD has fallen, so no cell samples while it lands.

- The gain sweep uses a photocurrent pulse into PD. Its charge is exact and does not depend on the model of CINJ or on the wiring of INJ.
- The settling bench uses INJ, because its cells alternate between zero and full scale, and only INJ can take charge back off the diode. Full scale is the linear range row's minimum, and the INJ step is that charge over the kit model's CINJ. The INJ wiring adds about 6% to the coupling, so the bench's full-scale step is about 6% larger than nominal.

Each run makes a copy of the extracted cell with PD, OW and the storage nodes added to its ports, and runs in its own folder on one thread. The column has the same mirror sink and 200 fF load as the transient proof.

## Gain sweep and linear range

The sweep reaches 30,000 e in two bursts of ten cells. Cell 0 of each burst holds the reset level, and the bursts interleave their steps, so the nineteen levels are 1,667 e apart. A third burst of the same timing carries no charge. After a hold of 1 us each burst is read out. A reading is the second column sample less the preset's share of the first. The output of a cell is its reading less that of cell 0 of the same burst, less the output of the same cell in the dark burst. The hold is short because droop has its own bench.

The dark burst removes what a cell reads without signal, the diode's leakage over the slots before it and each cell's own pedestal. Without it the SG13G2 diode's 285 pA at 85 C adds about 180 e a slot, which grows with the cell index as the sweep's charges do and reads as about 5% of extra gain. The bench prints dark_e_per_slot, the least-squares slope of the dark outputs over the cell index, referred to the input by the zero-signal slope. A dark burst that is missing, has a cell too few or too many, or has a reading that is not a finite number fails the sweep.

The bench checks the dark signal against the diode alone. It takes the diode's mean level over the dark burst's write slots as dark_pd_v, runs an .op of the kit's diode of the pixel's area and perimeter at that reverse bias under the corner's header, and prints the current as diode_leakage_pa, that current times the slot over q as diode_dark_e_per_slot, and the ratio of the two dark figures as dark_over_diode. The row dark_signal_against_the_diode of signoff/faps_sg13g2.toml holds the ratio within 0.8 to 1.2 at ff_hot, where the diode's leakage dominates the dark signal. On sky130 the diode leaks only the gmin current of 1 to 6 pA, and the dark signal is the pattern of the cells' own pedestals, negative and a few electrons a slot, so the ratio carries no meaning there and no row reads it.

The linear range is the largest charge whose every point, in a least-squares fit over the points up to that charge only, lies within 2% of full scale from the line. Full scale is the fitted line's span over those points. gain.total_uv_per_e is the slope of the fit at the linear range. Where no fit passes, the linear range is 0 and the slope is that of the fit over all points.

The zero-signal slope is the least-squares slope of the points up to two sweep steps, which are the 0 e points of both bursts and the points at 1,667 e and 3,333 e. Noise at zero signal must be referred to the input by this slope and not by gain.total_uv_per_e, because the output expands with signal and the fit over the linear range reads high. On the extracted pixel of the last sign-off run at ff_hot, code 1 gives 13.14 uV/e at zero signal and 15.17 uV/e over the linear range, and the predict bench of that run gives a simulated column gain of 12.89 uV/e. A sweep that has no point at either of the two steps, or fewer than three points up to them, fails. The gain bench prints the zero-signal slope at each code and at the chosen code.

## Trim solver

arupix/solvers/trim.py runs the gain sweep at the four codes. It keeps the codes whose linear range meets the binding row, and picks the one nearest the pixel spec's target gain. Where no code meets the linear range, it picks the nearest of all four. A tie goes to the lower code. It always prints trim_code and trim_error_pct, the distance of the chosen gain from the target as a magnitude in percent, and never stops for a gain that no code reaches.

Every pixel bench runs at the code that the trim sweep chose at its corner, and prints that code.

| bench | command | figures |
|---|---|---|
| gain | `arupix gain` | total_uv_per_e, linear_range_e, zero_signal_uv_per_e, trim_code, trim_error_pct, follower_margin_mv, dark_e_per_slot, dark_over_diode, and the gain, linear range, zero-signal slope and dark signal at each code |
| settling | `arupix settling` | error_pct, the worst cell and step of each case, trim_code |
| transient | `arupix deck benches/transient.sp` | the proof figures of benches/transient.sp with a stimulus rendered at the chosen code |

`arupix gain --code N` measures one code alone in the bench's own folder, and leaves the store alone. The R2 runs use it.

The follower margin is the lowest column level at a second sample of the chosen code's sweep, which a reset cell sets, less the saturation voltage 2 I / gm of the column sink at its reference current. The gain bench takes gm from an .op of the sink at the corner, and prints both terms as lowest_column_v and sink_saturation_v. The row follower_margin of signoff/faps_sky130.toml holds it at or above zero at every corner, because the crossing study found it under zero at the slowest NMOS and the lowest supply (doc/crossings.md).

A mismatch sample runs at the code that the sweep chose at its nominal corner, because the trim is global. signoff marks a sample by SIGNOFF_SEED and turns mismatch on in its header with `.param MC_MM_SWITCH=1`. A bench of a sample takes the nominal sweep from the store under the header with that line set to 0, and the gain bench then measures the sample's own sweep at that code alone, in its folder. The digest leaves out the header's seed option, which only a sample reads, so the nominal corner and its samples find the same sweep. A sample header without exactly one such line fails the bench. On SG13G2 no single line switches mismatch. signoff loads the _mismatch section of each model library for a sample, and the nominal header loads the nominal sections in their place.

### One sweep per corner

The sweep at the four codes runs once for each corner and extracted netlist, and every pixel bench at that corner reads its result. signoff starts all benches at once, so the first bench to ask runs the sweep and the others wait for it.

The result is kept in build/trim/DIGEST/result.json, beside the run folders code0 to code3. DIGEST is a SHA-256 of the extracted netlist, the corner's model header, the sized design file, the spec's burst timing and target gain, the least linear range, the code list and the source of the modules that the sweep runs. These are arupix/benches/gain.py, burst.py, stimulus.py and predict.py, arupix/solvers/trim.py, arupix/runner.py, the three files of arupix/kits/ and arupix/constants.py. signoff hands each bench its own copy of the netlist, and the copies differ in their first comment line, so comment lines are left out of the digest. A change to any input gives a new folder, and old folders stay until `make clean`. The model files that the header includes are not in the digest, so build/trim must be removed when the kit's models change.

- A bench holds an exclusive lock on build/trim/DIGEST/lock while it reads or runs the sweep. A bench that starts during the sweep waits for the lock.
- A result that is there is read and checked. The digest inside must be the folder's, every code and field must be present and finite, and the stored choice must be the one that its sweeps give. A garbled or stale result fails the bench with its path and is never replaced.
- A sweep that raises leaves failure.json with its message, and every later bench at that corner fails with it. The folder must be removed to run the sweep again.
- The result is written to a sibling file and then renamed, so that no bench reads part of it.

Every bench prints core_seconds as its last figure, the CPU seconds of its process and of the ngspice runs that it waited for. The bench that ran the sweep also prints trim_sweep_core_seconds. `arupix cost build/signoff/faps_sky130` reads these from every command.log of a sign-off run and of its faults, and prints the core-minutes of each bench summed over the corners, with the trim sweep in a row of its own. A fault bench keeps its sweep in its own row. A log with no core_seconds line, with two of them, or with a value that does not parse fails the table, as does a run folder without logs. `make test` prints the table before signoff's output, so that the verdict stays the last line.

## Settling bench

The measured burst alternates zero and full-scale cells, starting with zero in cell 0. Each cell is written from the opposite level in three cases, and the bench reports the worst cell of the worst case.

| case | before the measured burst |
|---|---|
| read_inverse | the inverse pattern is written and read out destructively |
| over_inverse | the inverse pattern is written and not read out |
| from_zero | every storage node starts at 0 V, as after power-up |

A readout leaves each cell between its level and the preset level, so the read_inverse case starts nearer the target than the other two. The error of a cell is its voltage when SAMPLEk opens, less the settled output at the diode level of that instant, as a share of the full-scale step. The settled output comes from a DC sweep of the forced diode node with the amplifier on. A long reference slot would not serve, because the diode leaks by a few millivolts per microsecond at ff_hot and the reference would then see a different diode level.

## Checks of the measures

| figure | second figure | test |
|---|---|---|
| gain.total_uv_per_e | the column gain that the equations predict from the device tables at the reset level, on the schematic at tt, within 8% of the sweep's slope up to 5,000 e | tests/test_gain.py |
| gain.linear_range_e | a synthetic clip at 20,000 e, a clip that moves the 20,000 e point off the line, the 2% bound on both sides, and a noisy line in both orders | tests/test_gain.py |
| gain.zero_signal_uv_per_e | a synthetic line with a clip above 5,000 e, sweeps short of either step or of three points, and the chosen code's slope with the codes in both orders | tests/test_gain.py, tests/test_trim.py |
| gain.zero_signal_uv_per_e | the small-signal column gain that the predict bench's .op and .ac give on the schematic at ff_hot, within 8% of the zero-signal slope at the design's trim code | tests/test_gain.py |
| gain.dark_e_per_slot | a synthetic dark ramp of 180 e a slot, subtracted and read back in both signs, and a dark burst that is missing, short or garbled, which fails | tests/test_gain.py, tests/test_trim.py |
| gain.dark_over_diode | the diode probe against the kit's leakage of 71 pA at 27 C and 285 pA at 85 C at 0.85 V, within 10%, and a probe at no reverse bias, which fails | tests/test_sg13g2_models.py |
| gain.follower_margin_mv | the lowest level with the levels in both orders, and too few or garbled levels, which fail; the sink's 2 I / gm from the .op against the solver's from the device tables at ss_cold, within 5% | tests/test_crossings.py, tests/test_gain.py |
| the nominal code of a sample | the sample header with mismatch turned off gives the nominal corner's digest, and a header with no switch line, with two, or of the kit nokit, fails | tests/test_crossings.py |
| gain.trim_code, gain.trim_error_pct | hand values, in both orders, with a code short of the linear range and with no code in reach | tests/test_trim.py |
| the stored sweep | a garbled, a stale and a failed sweep and a missing field, which fail, a result read with the simulation disabled, and two benches started together, which run the sweep once | tests/test_trim.py |
| settling.error_pct | the same full-scale cell written in a slot ten times as long, on the schematic at ss_cold with SAMPLE open after 20 ns, within 20% | tests/test_settling.py |
| transient.step_errors | a pair just inside and just past the quarter-step tolerance, a mean step just under and just over the floor, unequal steps in both orders, the follower margin's lower sample in both orders, and missing or garbled readings, which fail | tests/test_proof.py |

The zero-signal check missed on the schematic of the fixed-VRST design, at 19.72 uV/e against 21.61 uV/e from .ac, 8.8% low. With VRST from the replica OW sits higher at reset at ff_hot, and the check passes.

The proof's own end-to-end test on the schematic at tt is a listed miss too. Pair (0, 1) breaks the pattern at every code, with cds_1 between -6.3 and -7.4 mV against a tolerance of 4.9 to 5.7 mV. Cell 0 is read in the first read slot after the hold, where the follower's source node starts from the level that the hold left, and its preset sample sits about 60 mV under those of the other cells. The extracted pixel shows the same effect smaller, a cds_1 of -1.47 mV at tt, inside its tolerance.

## Results

The latest figures come from `signoff run signoff/faps_sky130.toml` on the change that holds RST high through the hold and readout, subtracts the dark burst and widens the column sink to 8/2, in build/signoff/faps_sky130/spec/BENCH/CORNER/command.log. The target gain is 15.5 uV/e, and fs_cold is the project's corner of the slowest NMOS.

| corner | gain at codes 0 to 3, uV/e | chosen code | total_uv_per_e | linear_range_e | trim_error_pct | follower_margin_mv | dark_e_per_slot | settling error_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 16.14, 15.02, 13.99, 13.25 | 1 | 15.02 | 25,000 | 3.07 | 318.68 | -10.62 | 0.0059 |
| ss_cold | 15.37, 14.21, 13.32, 12.60 | 0 | 15.37 | 25,000 | 0.82 | 64.62 | -11.14 | 0.0067 |
| ff_hot | 17.01, 15.72, 14.76, 13.98 | 1 | 15.72 | 26,667 | 1.44 | 537.72 | -4.60 | 0.0049 |
| fs_cold | 14.46, 13.39, 12.56, 11.90 | 0 | 14.46 | 25,000 | 6.69 | 21.62 | -12.54 | 0.0071 |

- The sink's saturation voltage fell from 0.166 V to 0.117 V at tt, and the follower margin at ss_cold rose from 22.04 to 64.62 mV.
- fs_cold misses the trim window at code 0, the code of the highest gain, and stays on signoff/pending (doc/crossings.md).
- The transient proof kept step_errors at 0 at every corner and in the ten mismatch samples at tt.

On SG13G2 the same change moved the gain bench's figures as follows, from `signoff run signoff/faps_sg13g2.toml` on this change against the same run on commit 1e950fd. The dark signal is the diode's leakage there.

| corner | code | total_uv_per_e, before and after | linear_range_e, before and after | trim_error_pct, after | dark_pd_v | diode_leakage_pa | diode_dark_e_per_slot | dark_e_per_slot | dark_over_diode |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 15.69, 15.47 | 26,667, 26,667 | 0.17 | 0.882 | 72.6 | 45.3 | 54.9 | 1.21 |
| ss_cold | 0 | 15.70, 15.65 | 26,667, 26,667 | 0.95 | 0.946 | 17.5 | 10.9 | 18.5 | 1.70 |
| ff_hot | 0 | 15.76, 15.35 | 26,667, 20,000 | 0.95 | 0.807 | 276.6 | 172.7 | 184.8 | 1.07 |

- At ff_hot the dark signal is 1.07 times the diode's own leakage at the same level, inside the 0.8 to 1.2 of the row dark_signal_against_the_diode. At tt and ss_cold the diode leaks less, and the cells' own pedestal pattern of about 10 e a slot, which sky130 shows too, sits beside it.
- The gain at ff_hot fell by 2.6%, about half of the 5% that R21 estimated, because the sweep's fit spans the linear range and not the whole sweep.
- The linear range at ff_hot fell to 20,000 e, which meets the row with no margin. The subtraction takes each cell's dark signal at the reset level of the diode. A charged cell's diode sits lower, where the kit's diode leaks less (229 pA at 0.52 V against 277 pA at 0.81 V, 85 C), so the subtraction takes up to about half a percent of full scale too much at the top of the sweep. The two interleaved bursts of the sweep also step unevenly by a few millivolts at the top, before the change as after it, and the two effects together move the 2% fit.

The figures below come from `signoff run signoff/faps_sky130.toml` on commit c416bc8, before RST was held high through the hold and before the dark burst.

| corner | gain at codes 0 to 3, uV/e | chosen code | total_uv_per_e | linear_range_e | trim_error_pct | follower_margin_mv | settling error_pct |
|---|---|---|---|---|---|---|---|
| tt | 16.04, 14.82, 13.89, 13.15 | 0 | 16.04 | 26,667 | 3.51 | 215.80 | 0.0061 |
| ss_cold | 15.23, 14.08, 13.20, 12.49 | 0 | 15.23 | 25,000 | 1.75 | 22.04 | 0.0067 |
| ff_hot | 16.94, 15.65, 14.68, 13.91 | 1 | 15.65 | 26,667 | 0.98 | 483.95 | 0.0049 |

- With VRST from the replica, the linear range at ss_cold rose from the 21,667 e of the fixed-VRST design in the sign-off run of commit b48e935 to 25,000 e. At tt and ff_hot it fell from 30,000 to 26,667 e.
- The follower margin is least at ss_cold, where a reset cell reads 22 mV above the sink's saturation voltage.
- The worst settling case is read_inverse at tt and ff_hot and from_zero at ss_cold. All three cases stay under 0.01%.
- The INJ coupling that the settling and transient benches measured is 2.82 fF at tt, 3.63 fF at ss_cold and 2.15 fF at ff_hot. The kit model's plate alone gives 2.65 fF at tt, so the MIM corner moves this small plate by +29% and -24%.
- The transient proof kept step_errors at 0 at every corner, at the chosen codes, and in the ten mismatch samples at tt. The gain of those samples lay between 15.995 and 16.132 uV/e at code 0.
- At ff_hot with a 3.135 V supply the sweep chose code 1, at 14.92 uV/e and a trim error of 3.75%.

The hand-sized design that preceded the solver had 6,667 e of linear range and 6.7% settling error at ss_cold, and 11.0 to 26.3% trim error, in the sign-off run of commit 3c5014f.
