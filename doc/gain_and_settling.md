# Gain, trim and settling benches

The pixel's column gain, its linear range and its write settling are measured on signoff's extracted pixel at every corner, at the trim code that the gain sweep chooses there. This note describes the burst schedules, the measures and the trim solver. The figures are in the section Results.

## Burst schedules

arupix/burst.py builds the row lines of a run of bursts slot by slot from the burst timing in the pixel spec, so that every bench uses the same edges as the transient proof. A write slot is the pulsed mode of "Arupix architecture", section Operation. WRITE_LOAD and WRITE_INPUT rise at the start of the slot, SAMPLEk is high from 5 to 85 ns, and WRITE_INPUT falls 5 ns before WRITE_LOAD. A read slot presets OW for 200 ns with RST high and reads the cell at 1 MHz, with column samples at 350 and 950 ns.

The signal reaches the diode in the quiet gap at the end of a slot, 1 ns after WRITE_LOAD has fallen, so no cell samples while it lands.

- The gain sweep uses a photocurrent pulse into PD. Its charge is exact and does not depend on the model of CINJ or on the wiring of INJ.
- The settling bench uses INJ, because its cells alternate between zero and full scale, and only INJ can take charge back off the diode. Full scale is the linear range row's minimum, and the INJ step is that charge over the kit model's CINJ. The INJ wiring adds about 6% to the coupling, so the bench's full-scale step is about 6% larger than nominal.

Each run makes a copy of the extracted cell with PD, OW and the storage nodes added to its ports, and runs in its own folder on one thread. The column has the same mirror sink and 200 fF load as the transient proof.

## Gain sweep and linear range

The sweep reaches 30,000 e in two bursts of ten cells. Cell 0 of each burst holds the reset level, and the bursts interleave their steps, so the nineteen levels are 1,667 e apart. After a hold of 1 us each burst is read out. A reading is the second column sample less the preset's share of the first, and the output of a cell is its reading less that of cell 0 of the same burst. The hold is short because droop has its own bench.

The linear range is the largest charge whose every point, in a least-squares fit over the points up to that charge only, lies within 2% of full scale from the line. Full scale is the fitted line's span over those points. gain.total_uv_per_e is the slope of the fit at the linear range. Where no fit passes, the linear range is 0 and the slope is that of the fit over all points.

## Trim solver

arupix/trim.py runs the gain sweep at the four codes. It keeps the codes whose linear range meets the binding row, and picks the one nearest the pixel spec's target gain. Where no code meets the linear range, it picks the nearest of all four. A tie goes to the lower code. It always prints trim_code and trim_error_pct, the distance of the chosen gain from the target as a magnitude in percent, and never stops for a gain that no code reaches.

Every pixel bench runs the trim sweep first and then runs at the chosen code, and prints that code.

| bench | command | figures |
|---|---|---|
| gain | `arupix gain` | total_uv_per_e, linear_range_e, trim_code, trim_error_pct, and the gain and linear range at each code |
| settling | `arupix settling` | error_pct, the worst cell and step of each case, trim_code |
| transient | `arupix deck benches/transient.sp` | the proof figures of benches/transient.sp with a stimulus rendered at the chosen code |

`arupix gain --code N` measures one code alone, which the R2 runs use.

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
| gain.trim_code, gain.trim_error_pct | hand values, in both orders, with a code short of the linear range and with no code in reach | tests/test_trim.py |
| settling.error_pct | the same full-scale cell written in a slot ten times as long, on the schematic at ss_cold with SAMPLE open after 20 ns, within 20% | tests/test_settling.py |

## Results

These figures come from `signoff run signoff/faps_sky130.toml` on commit b48e935, in build/signoff/faps_sky130/spec/BENCH/CORNER/command.log. The target gain is 15.5 uV/e.

| corner | gain at codes 0 to 3, uV/e | chosen code | total_uv_per_e | linear_range_e | trim_error_pct | settling error_pct |
|---|---|---|---|---|---|---|
| tt | 16.02, 14.82, 13.90, 13.17 | 0 | 16.02 | 30,000 | 3.34 | 0.004 |
| ss_cold | 15.29, 14.12, 13.23, 12.52 | 0 | 15.29 | 21,667 | 1.37 | 0.011 |
| ff_hot | 16.07, 15.17, 14.28, 13.56 | 1 | 15.17 | 30,000 | 2.11 | 0.004 |

- The linear range at ss_cold passes by one sweep point. The column output there compresses from 15.6 uV/e per electron at 10,000 e to about 13.7 at 30,000 e.
- At ff_hot code 0 reaches only 26,667 e, which is why that corner needs code 1.
- The from_zero case is the worst settling case at every corner. All three cases stay under 0.02%.
- The INJ coupling that the settling and transient benches measured is 2.82 fF at tt, 3.63 fF at ss_cold and 2.15 fF at ff_hot. The kit model's plate alone gives 2.65 fF at tt, so the MIM corner moves this small plate by +29% and -24%.
- The transient proof kept step_errors at 0 at every corner, at the chosen codes.

The hand-sized design that preceded the solver had 6,667 e of linear range and 6.7% settling error at ss_cold, and 11.0 to 26.3% trim error, in the sign-off run of commit 3c5014f.
