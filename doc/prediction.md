# Prediction of the pixel figures

The sizing tool predicts the small-signal figures of the FAPS pixel from device tables and the FAPS equations, and never from the circuit's own operating point. The predict bench holds these predictions against ngspice on signoff's extracted pixel at every corner. This note describes the tables, the equations and the bench, and gives the agreement we measured.

## Device tables

arupix/devices.py characterises each device once per kit and corner with the runner. The tables cover every W and L that the sized design uses, the column sink and the column sampler of the noise bench.

| table | axes | source |
|---|---|---|
| id, gm, gmb, gds | VGS from -2.0 to 3.6 V, VDS from 0 to 3.6 V, VSB from 0 to 2.8 V | .dc sweeps, operating-point values |
| intrinsic capacitances cgg, cgs, cgd, cdd, cds, css, csd and the overlaps cgso, cgdo | as above | .dc sweeps |
| channel noise densities | VGS from -0.4 to 3.6 V in 0.1 V steps, twelve VDS and eight VSB values | .noise at 1 MHz and 100 MHz, the sum of the squares of the kit's thermal and of its flicker noise vectors |
| junction capacitance of each drawn diffusion | 0 to 3.6 V reverse bias | .dc sweep of the kit's drain junction capacitance with the extracted area and perimeter |
| diode and MIM plates | 0 to 3.6 V | .ac current at 1 MHz |

The grid steps are 25 mV in VGS above -0.2 V and in VDS below 0.5 V, where the switches sit, and 100 mV elsewhere. Currents and transconductances are interpolated as the logarithm of their ratio to VDS, which stays smooth from subthreshold to saturation and through VDS = 0. Between grid points the tables agree with a direct operating point within 1% (tests/test_devices.py).

A transistor's noise table gives three quantities.

| name | meaning |
|---|---|
| noise | the thermal channel density at 100 MHz, in A2/Hz |
| flicker | the flicker density at 1 MHz, in A2/Hz |
| flicker_exponent | the exponent of the flicker density's fall with frequency, from its densities at 1 MHz and 100 MHz |

Both kits model flicker noise as a power law of frequency, so the flicker density at any frequency from 1 kHz to 100 GHz is flicker times (f / 1 MHz) to the minus flicker_exponent. The kit's vectors are 1overf on sky130 and flicker on SG13G2. On sky130 the exponent is the card's 0.89, which tests/test_devices.py checks at MIN's bias. The flicker density of a device at VDS = 0 is zero, so the tables give a switch none. Deep in cutoff it falls under 1e-38 A2/Hz, where the single-precision entries round it and the exponent formed from it strays. The densities are interpolated as logarithms and the exponent linearly, and a unit's count scales the densities but not the exponent.

A density from the kit that is negative, zero or not finite is kept as NaN, so its logarithm and the exponent formed from it are NaN as well, and any prediction that uses them fails. An entry without one of the densities fails as garbled.

The noise grid steps VGS by 0.1 V, half the step that the thermal density used alone, because flicker noise rises steeply with VGS near MIN's bias. The table still reads MIN's flicker density 1.3% low at its write bias at tt and 7% low midway between grid points, in the two listed misses of `build/venv/bin/python -m pytest -q tests/test_devices.py -k test_flicker_is_the_kits_own`.

On sky130 the fully-on nfet_g5v0d10v5 memory switch reads well under 4kT gds. At its write bias at tt (VGS 1.79 V, VSB 1.51 V) the tables give 0.67 of 4kT gds, against the 0.8 that "Arupix architecture" quotes. The switch noise term uses the table's value.

On SG13G2 the fully-on sg13_hv_nmos reads 1.007 of 4kT gds in the kit's .noise at 27 C and 85 C, for VSB from 0 to 1.5 V, in the switch test of tests/test_sg13g2_models.py (W 1.0 um, L 0.45 um, VGS 3.3 V, VDS 0). PSP gives its channel noise in two vectors, idid and igig, and the tables hold the sum of their squares. There the kit's density and 4kT gds agree, so both ways of sizing a switch source give the same term on this kit.

### Cache

Each transistor geometry, junction, diode and MIM plate has its own entry in the cache, a file under build/devices/KIT/CORNER. The key of an entry is formed from the kit, the model header and the whole text of the device's circuit and analyses, which holds the bias grid. An entry is therefore reused only with the same models and grid, and a change to the design or the equations leaves it valid. A call reads the entries that it finds and characterises the others in one ngspice run, each device in a circuit of its own. ngspice iterates a circuit until every device in it has converged, so a device that shares its circuit moves by up to 1e-12 of its currents and conductances, and by more in its capacitances, with the devices around it. Its entry would then depend on the run that made it. Benches of one corner that start together wait on a lock in the corner's folder, so the first characterises and the others read its entries. A missing or garbled entry, or one that holds another device, fails with its file name.

ARUPIX_DEVICE_CACHE, an absolute folder, takes the place of build/devices for every caller that is not given a cache. `make test` and `make signoff` set it to the project's build/devices. signoff plants each fault in a copy of the project, which leaves out built files over 1 MB once the project passes 3 GB, and the benches in the copy run with signoff's environment. The copies therefore read the entries that pytest and the spec run have characterised. signoff also runs the whole spec again in a clean copy whenever its copies lack a built file, which cost 21 core-minutes in the clean-clone CI run of commit 5547492, where the cache of double-precision entries had grown to 4.1 GB with the solver's crossing corners. The entries are therefore kept in single precision, which halves the cache and keeps the project under 3 GB. The committed sized designs of both kits came out of the solver unchanged with the single-precision tables.

A transistor's entry takes 29.7 MB, and the 36 entries of the solver's devices at one corner take 326 MB.

### Bias region

We logged every bias point at which the tables were read in a whole pytest run, which runs the solver at its five corners, and in a sign-off run, whose predict and noise benches read the tables of the extracted pixel at the three corners. A fault run of signoff logged the predict bench of the copy with the equations without gmb as well. The points span these ranges.

| grid | VGS, V | VDS, V | VSB, V |
|---|---|---|---|
| id, gm, gmb, gds and the capacitances | -1.79 to 3.47 | 0 to 3.47 | 0 to 2.8 |
| noise densities | -0.40 to 3.27 | 0 to 3.27 | 0 to 2.29 |

VSB reaches the top of its axis because predict brackets its searches of the operating point with it. With two grid steps to spare on each side, only the two lowest and the three highest of the 189 VGS points lie outside these ranges, and no VDS, VSB or noise point does, so the grid is kept whole. Dropping the lowest VGS points would also move the start of the first VGS sweep. In a trial on the 1 / 0.5 um switch at tt this moved id, gm and gds at the remaining points of that sweep by up to 2e-14 of themselves, gmb and the capacitances by up to 4e-10, and cds by more where it passes through zero, so the tables would change. Dropping the three highest alone left every other value as it was in the same trial, but saves less than 2% of the sweep. With the noise grid's earlier 0.2 V step and one frequency, the DC sweeps took 7.4 s of the 7.8 s that ngspice spent on one transistor, and the noise loop the rest. The noise loop now runs twice as many points, 3,936, at two frequencies each. We have not timed it on a quiet machine.

## Equations

arupix/equations.py holds the equations in sympy and evaluates them with numpy. Every input must be a finite number, and a result that is not finite fails.

| quantity | form |
|---|---|
| A | KCL of the stack MBI, MW1, MW2, MIN with each device's gm, gmb and gds, so MW1's series conductance and MW2 over MIN are carried |
| output conductance and the gains of the load and input nodes | the same network |
| f0 | -3 dB frequency of the two-pole network of ow with Cstray, the memory switch and CM |
| sampled noise on CM | closed forms of the integral of the two-pole network for a current at ow and for the switch's own noise |
| MIN's term of a CDS pair | the closed form of its thermal density, plus its flicker density integrated numerically with the pair weight 2 sin^2(pi f dt) |
| preset noise | the current at ow integrated on Cstray alone |
| GQ, v_sample, charge sharing, follower gain, column gain | as in "FAPS: A CMOS Sensor with multiple storage", section 2, with the follower's row switch and sink |
| ENC of the write terms | sqrt(2) times the write noise, with the preset share referred to CM, over A q / Cin |
| column conductance and noise | KCL of MIR, MRD and the sink's gds, with each noise current as a Norton current at col |
| held column sample | the two-pole network of the write sampling, with col, the sampler and the hold capacitor in place of ow, the memory switch and CM |
| readout of a reading | the second held sample plus (1 - s_design) squared times the first |
| reset | A squared kT over the diode node's capacitance |
| preset residual | ((s_design - s) / s) squared times the preset noise |
| whole ENC | sqrt(2 (write + preset residual + readout / (GSF s) squared)) over A q / Cin |

The predict bench solves the operating point of the write amplifier at the reset level from the tables, by halving a fixed number of times. Capacitances come from the tables and from the extracted netlist's wiring and diffusion sizes. Three effects had to be carried to get within a few percent.

- The load node and MIN's drain follow ow through the switches. Their capacitance adds to ow's as C g squared, where g is their gain from ow, which nearly doubles Cstray while writing.
- The Miller multiplication at the diode uses each node's gain from the diode. MIN's drain swings about 1.2 times as far as ow, because the signal current drops across MW2.
- The diode floats while a cell is sampled. Its couplings to ow and MIN's drain feed back through MIN and raise the conductance that shapes the sampled noise by 1 + A k, where k is the share of the ow swing that reaches the diode. MIN's own noise spreads over the nodes as a signal does.

### CDS pairs and flicker noise

A reading subtracts cell 0 from cell k, and the cells of a pair are written a time dt apart. A current density S(f) at ow reaches the difference of the two samples as the integral of S |Z|^2 4 sin^2(pi f dt), where Z is the transfer from a current at ow to the voltage on CM of the two-pole network. We give each pair term as half of that, the per-sample equivalent with the weight 2 sin^2(pi f dt), so that the factor 2 of the ENC stays as it is. The weight averages 1 above 1 / dt, so a white density gives the closed form, and the white parts keep it.

flicker_pair_variance_v2 of arupix/equations.py integrates MIN's flicker density numerically on a log grid from 1 kHz to 100 GHz at 2,000 points a decade. The weight is integrated exactly over each step, with the density taken linear in f across the step, because the weight's period of 1 / dt is shorter than a step above about 1 GHz. A missing, NaN or negative density or exponent, or a spacing that is not positive, fails with its name.

| pair | dt | used by |
|---|---|---|
| adjacent | burst.slot_ns, 100 ns | enc_total_e, the noise bench's enc_cds_e pairs and its noise_prediction row |
| far, the last cell against cell 0 | (cells - 1) burst.slot_ns, 900 ns | enc_far_total_e and the solver's noise condition |

The flicker part grows with dt for every spacing from one to nine slots, so the far pair is the worst reading in use. tests/test_equations.py holds the numerical parts against hand cases.

| check | tolerance |
|---|---|
| the white part of MIN's network at tt, integrated with the weight, against the closed form, at both spacings | 1% |
| a pure 1 / f density over 1 kHz to 100 GHz against ln(f2 / f1) - Ci(w f2) + Ci(w f1) | 1e-6 |
| a 1 / f density through a single pole against its closed form in the exponential integral | 1e-6 |
| the grid at twice the points against the grid | 1e-6 |

## Whole ENC

The noise bench, `arupix noise`, reads each cell through two column sample-and-hold branches and refers the rms of the cell-pair differences by the slope of the gain sweep at zero signal. predict forms the same figure from the tables as enc_total_e, from four terms, and the ENC of the far pair as enc_far_total_e. The two differ only in MIN's flicker part.

- Write. The sampled noise of MIN, the load, MW1, MW2 and the memory switch on CM, from the two-pole network. MIN's term carries its flicker noise at the pair's spacing, as total_write_noise_v2 for adjacent pairs and total_write_far_noise_v2 for the far pair.
- Reset. The RST release freezes kT over the diode node's capacitance on the diode, and A carries it to ow and CM. Both cells of a CDS pair are written after the same release, so the term enters with the weight RESET_CDS_WEIGHT of arupix/equations.py, which is zero. It is printed as reset_noise_v2.
- Preset residual. The preset leaves its noise on Cstray, and 1 - s of it reaches the reading, where s is the charge sharing at the corner. The first column sample removes 1 - s_design of it, where s_design is the sized file's predicted charge sharing. The rest, (s_design - s) of the preset noise, is referred to CM by s.
- Readout. The noise of MIR, MRD and the sink at col is held on each hold capacitor through its sampler, together with the sampler's own noise. A reading is the second held sample less 1 - s_design times the first, and the two samples are independent. With no charge written, ow sits at the preset level for both samples, so one operating point from solve_read serves both. The reading is referred to CM by GSF s.

The whole ENC is sqrt(2 (write + preset residual + readout / (GSF s) squared)) over A q / Cin. This is the CDS noise at the column over the small-signal column gain, which is the slope at zero signal that the noise bench refers by.

The column is that of the noise bench.

| part | value |
|---|---|
| column load | COLUMN_LOAD_F of arupix/benches/burst.py, 200 fF, plus MRD's source, the sink's drain and the sampler's drain |
| hold capacitor | column.hold_capacitance_ff of the pixel spec, 1 pF, plus the sampler's source |
| sampler | SAMPLER_W_UM / SAMPLER_L_UM of arupix/benches/noise.py, 0.42 / 0.5 um in the runs below, at VGS = VDD - col and VDS = 0 |
| conductance at col | MIR through MRD, with the sink's gds |
| sink reference | its noise reaches the sink current by gm of the sink over gm + gds of the reference |

The noise bench sizes a device in triode from 4kT gds, because the kit's .noise reads a fully-on nfet_g5v0d10v5 low or negative, and the whole ENC does the same on both kits. On SG13G2 the kit's density of a fully-on switch is within 1% of 4kT gds, so the choice does not move the terms there. The comparison with .noise keeps the kit's density, because it holds the equations against the kit's own .noise.

| device | whole ENC | comparison with .noise |
|---|---|---|
| MIN, MBI and the active trim units | kit density | kit density |
| MW1, MW2 | 4kT gds | not compared |
| memory switch | 4kT gds | kit density, memory_noise_v2 |
| MIR, column sink and its reference | kit density | not compared |
| MRD, column samplers | 4kT gds | not compared |

The tables hold no VDSAT, so predict names the devices in triode by role (TRIODE_ROLES in arupix/benches/predict.py) rather than testing VDS against VDSAT as the noise bench does. enc_write_e keeps the kit's densities and the write and preset terms alone.

## Predict bench

The bench runs as a signoff command bench, `arupix predict designs/faps_sky130.sized.yaml --spec specs/faps_sky130.yaml`, once per corner. The pixel spec gives the hold capacitance. It makes a copy of the extracted cell with the inner nets pd, ow, nl, ni, sf and s0 added to its ports, and runs one ngspice process for all analyses.

- Writing cell 0: .op, .ac from the diode to ow, .noise on the storage node, and the admittance of ow with the diode held.
- The diode node is held at VRST through a 1 MH inductor, which is a short for the operating point and open for the .ac and .noise runs. The 1 GOhm resistor that held it before let the leakage into the node pull it under VRST, by about 2 mV on sky130 and 72 mV on SG13G2, whose dantenna leaks about 70 pA at the reset level. On sky130 the change moved max_error_pct from 3.56% to 3.38% at tt, from 6.68% to 5.38% at ss_cold and from 1.19% to 2.09% at ff_hot, and a_error_pct to 0.30%, 0.15% and 0.48%, in the clean-clone CI run of ccddf06 against that of 2fbc474.
- Reading cell 0: .op with ow held at its written level through 100 MOhm, and .ac into ow with SAMPLE0 high and low, which gives the follower gain, the charge-sharing factor and the cell capacitance.

The noise terms are the integrated id contributions of the MBI and active trim units and of the memory switch of cell 0, and the MIN terms at both spacings. For these the bench writes MIN's 1overf vectors beside its thermal ones, and integrates both with the pair weight of each spacing as input_noise_v2 and input_far_noise_v2. The .noise points lie 20 a decade apart, too far to follow the weight, so each density is taken as a power law between its points and integrated on the equations' grid. Both MIN terms are in max_error_pct. The bench prints one error per predicted quantity, as a magnitude in percent, and the worst of them as max_error_pct. A NaN or a missing analysis fails the run.

The bench also prints the terms of the whole ENC and MIN's flicker, which are not compared.

| figure | meaning |
|---|---|
| total_write_noise_v2, total_preset_noise_v2 | the write and preset noise with the switches at 4kT gds, the write noise of an adjacent pair |
| total_write_far_noise_v2 | the write noise of the far pair |
| held_noise_v2, readout_noise_v2 | one held column sample and one reading |
| preset_residual_noise_v2 | the preset residual on CM |
| reset_noise_v2 | the reset term on ow |
| enc_total_e, enc_far_total_e | the whole ENC of an adjacent pair and of the far pair |
| input_flicker_noise_v2, input_far_flicker_noise_v2 | MIN's flicker parts of its two terms |
| input_flicker_a2_per_hz, input_flicker_exponent | MIN's flicker density at 1 MHz and its exponent |

## Results

The figures come from `signoff run signoff/faps_sky130.toml` on the design with MIN's flicker in the equations, in build/signoff/faps_sky130/spec/predict/CORNER/command.log. predict runs at the design's trim code, 1, at every corner. The limits are 10% for A and 20% for the others.

| error in % | tt | ss_cold | ff_hot | fs_cold |
|---|---|---|---|---|
| A | 0.30 | 0.15 | 0.48 | 0.19 |
| f0 | 1.53 | 1.16 | 2.08 | 1.47 |
| GQ | 0.30 | 0.15 | 0.44 | 0.18 |
| MIN noise term, adjacent pair | 0.39 | 2.56 | 0.19 | 4.30 |
| MIN noise term, far pair | 0.79 | 3.03 | 0.59 | 4.83 |
| MBI noise term | 0.98 | 0.99 | 0.94 | 1.01 |
| memory switch noise term | 0.68 | 1.61 | 2.15 | 0.87 |
| column gain | 0.33 | 0.20 | 0.60 | 0.42 |

The fault check of the same run planted tests/faults/equations_without_gmb.patch, which drops gmb from the equations. The A error then read 18.9% at tt, ss_cold and ff_hot, so the row prediction_gain failed at every corner.

The gain test of review finding R3 runs the schematic write amplifier at ss_cold. With MW1 at the whole load's W/L the prediction was 2.001 against 2.008 from .ac, while the load alone without MW1 would have given 1.633. With MW1 at four times the load it was 1.666 against 1.665.

### MIN's flicker on the schematic

On the schematic at tt the MIN terms with their flicker agreed with the bench's own .noise within 0.4%. We printed the figures of run_bench of arupix/benches/predict.py, called as in `build/venv/bin/python -m pytest -q tests/test_predict.py -k flicker_bearing`, which holds both terms within 5%.

| figure | predicted, V2 | .noise, V2 | ratio |
|---|---|---|---|
| input_noise_v2, adjacent pair | 1.965e-7 | 1.964e-7 | 1.000 |
| input_far_noise_v2, far pair | 2.357e-7 | 2.367e-7 | 0.996 |
| input_flicker_noise_v2, adjacent pair | 1.310e-7 | | |
| input_far_flicker_noise_v2, far pair | 1.702e-7 | | |

MIN's flicker density there was 1.49e-22 A2/Hz at 1 MHz for both units, and the flicker part is two thirds of the adjacent term.

### Whole ENC

The terms come from the same sign-off run, in V2, the write and preset residual on CM, the reset on ow and the readout at the column.

| figure | tt | ss_cold | ff_hot | fs_cold |
|---|---|---|---|---|
| write of an adjacent pair, total_write_noise_v2 | 2.244e-7 | 1.849e-7 | 2.696e-7 | 1.781e-7 |
| write of the far pair, total_write_far_noise_v2 | 2.656e-7 | 2.215e-7 | 3.147e-7 | 2.127e-7 |
| reset, reset_noise_v2, weight 0 | 1.460e-6 | 1.155e-6 | 1.866e-6 | 1.096e-6 |
| preset residual, preset_residual_noise_v2 | 2.7e-14 | 6.6e-11 | 1.25e-10 | 3.2e-11 |
| one held sample, held_noise_v2 | 7.58e-9 | 6.10e-9 | 9.35e-9 | 5.25e-9 |
| readout of a reading, readout_noise_v2 | 7.87e-9 | 6.33e-9 | 9.70e-9 | 5.45e-9 |
| enc_write_e | 28.99 | 27.98 | 29.74 | 28.50 |
| enc_total_e | 31.10 | 30.07 | 31.96 | 30.55 |
| enc_far_total_e | 33.63 | 32.69 | 34.33 | 33.18 |
| core seconds | 127.1 | 131.8 | 124.0 | 144.6 |

- MIN's flicker is the largest write term at every corner. With it the predicted ENC of an adjacent pair lies above the 30 e of the row enc_cds at every corner, and that of the far pair 9 to 14% above it.
- The noise bench prints the same whole ENC at the code of each corner's gain sweep. It agrees with predict at tt and ff_hot, where the sweep chose code 1, and reads about 1 e lower at ss_cold and fs_cold, where it chose code 0 (doc/noise.md).
- enc_write_e is lower than the write term of the whole ENC because the kit's density of the three switches reads below 4kT gds.

### VRST of the replica

VRST comes from the extracted vrst_bias cell in the predict bench as in every pixel bench. The equations take the reset level from the device tables, as the level at which MR, a copy of MIN's units, carries the reference current, with the PMOS mirror taken as exact. The bench prints that level as vrst_v_predicted and the level of its .op as vrst_v_simulated. No row holds the pair, and `test_replica_level_against_the_schematic_bias_cell` in tests/test_predict.py holds it within 10 mV on the schematic at tt.

| corner | vrst_v_predicted, V | vrst_v_simulated, V |
|---|---|---|
| tt | 1.0942 | 1.0956 |
| ss_cold | 1.1866 | 1.1864 |
| ff_hot | 0.9944 | 0.9986 |
| fs_cold | 1.2424 | 1.2427 |

These come from the sign-off run of the Results. The two agree within 4.2 mV at every corner. We have not split that difference between the mirror, whose output device sits at a higher source-drain voltage than its diode, and the extracted junctions of MR.

## Limits of the prediction

- The operating point is the reset level with the diode at the replica's VRST from the tables. The transient proof bench at ff_hot steps 10.3 mV for 1000 e where this prediction gives 12.6 uV/e, so the large-signal write at ff_hot is not yet explained. The gain bench of the sizing work must measure it.
- The whole ENC leaves out two sources that the noise bench carries. MRST's noise reaches the preset level through the diode while RST is high, and enters the reading only with the small preset residual weight. The memory switch's noise during the second sample reaches col through the follower and is filtered by the column's bandwidth.
- The first column sample tracks for 150 ns, two to three time constants of col and its hold capacitor (56 to 74 ns at the three corners). The held variance is still that of the stationary network, because the hold capacitor starts from an earlier sample of the same variance, but 7 to 13% of that earlier sample is left in the new one.
- Only MIN's terms carry flicker noise. The load, MW1, MW2, the memory switch, the preset and the readout take their thermal densities, although the load's and MIR's flicker densities at 1 MHz are a few times their thermal ones (doc/noise.md).
- The pair weight takes the noise at ow as stationary, while each cell is connected to ow only during its own slot.
- The kit modules give the operating-point and noise vectors of both kits (doc/kits.md), and tests/test_sg13g2_models.py characterises SG13G2 tables of one geometry at tt and holds them against ngspice. On the extracted SG13G2 pixel the predict bench's worst error was the memory switch noise, 7.47% to 7.81%, and a_error_pct was 0.03% to 0.05%, in the clean-clone CI run of ccddf06 (doc/sg13g2.md).
