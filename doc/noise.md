# Noise and hold droop

## Hold droop

The hold_droop row holds droop.hold_e at 300 e or less at 27 C at every process corner. The droop bench `arupix droop` writes one burst on signoff's extracted pixel, holds it for the pixel spec's hold_us and reads it out, and compares the readings with those of the same write read at once. It also gives the droop at 85 C, which the datasheet needs, and a leakage estimate beside it.

### Schedule

arupix/droop.py builds both runs with the Schedule of arupix/burst.py and simulates them with run_schedule, as the gain sweep does. Each run resets the diode and writes a whole burst in pulsed mode.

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

As the second simulation of R11, we ran the bench's pair at the default gmin on the extracted pixel at each corner's 27 C header, with measure_droop of arupix/droop.py called from Python and a run folder of its own per corner. The droop grows by gmin times the cell's written level times 100 us over the node capacitance, referred through the read transfer and the column gain, to within 2.1%.

| corner | mid droop at default gmin, e | its growth, e | gmin V t / C, e | full droop at default gmin, e | its growth, e | gmin V t / C, e |
|---|---|---|---|---|---|---|
| tt | -54.80 | -54.49 | -54.47 | -67.57 | -67.45 | -66.17 |
| ss_cold | -51.11 | -50.85 | -51.00 | -62.42 | -62.32 | -61.23 |
| ff_hot | -69.26 | -68.89 | -68.50 | -83.54 | -83.41 | -81.66 |

### Step control

1 e is about 15 uV at the column, so both the write and the read must be resolved to a small fraction of that. At ngspice's default tolerances the readings moved by more than 1 mV between a 1 ns and a 0.2 ns maximum step, most of it from the RST release at the start of slot 0. A 1 ns maximum step through the hold would also take 100,000 steps.

The bench therefore runs at reltol 1e-6 and trtol 1 with Gear's method, and lets the truncation-error control set the steps. The maximum step is a hundredth of the hold, 1 us, in both runs. The write and read slots then take about 10,700 time points, and the hold takes about 170. Trapezoidal integration at these tolerances stopped with a time step too small on a READ edge after the hold at tt, and trtol 0.3 stopped the same way in three of six corner and temperature runs at the bench's step, so neither is used.

We ran the immediate read on the extracted pixel at each corner's 27 C header with maximum steps of 1, 10, 100 and 1000 ns, with read_out and measure_droop of arupix/droop.py called from Python, each run in a folder of its own per corner and step. The largest spread of a reading, referred through the corner's column gain, is given below. The pair with a 10 ns maximum step moves the droop of the mid and full-scale cells by at most 0.012 e against the bench's step.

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

We ran `arupix droop designs/faps_sky130.sized.yaml --spec specs/faps_sky130.yaml --limits signoff/faps_sky130.limits.toml` once per corner on a copy of signoff's extracted pixel, with SIGNOFF_TEMP=27 and the corner's header with its .temp line set to 27, as signoff runs the row. Each corner had a run folder of its own, with the subfolders droop/ (the 27 C pair), droop_85c/ (the 85 C pair) and hand_85c/ (the leakage point). The trim sweeps ran in the shared store under build/trim.

| corner | code | column gain, uV/e | mid droop, e | full droop, e | hold_e | reset_droop_e | hold_85c_e | hold_85c_hand_e | core seconds |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 16.02 | -0.313 | -0.120 | 0.313 | 16.0 | 8.80 | 8.68 | 13.0 |
| ss_cold | 0 | 14.91 | -0.260 | -0.099 | 0.260 | 34.5 | 8.35 | 8.23 | 12.9 |
| ff_hot | 1 | 15.68 | -0.372 | -0.131 | 0.372 | -6.2 | 10.21 | 10.13 | 13.1 |

- The core seconds are those of the droop runs alone, because the trim sweeps were read from the store. The sweeps at the 27 C headers had taken 21.9 s at tt, 19.3 s at ss_cold and 17.5 s at ff_hot in earlier runs of the bench.
- Every 27 C droop is a loss of under 0.4 e, within the numerical floor. The row passes by three orders.
- At 85 C both cells lose 8 to 10 e, and the simulation agrees with the leakage estimate within 2%.
