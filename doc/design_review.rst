Design review findings
======================

The FAPS pixel on sky130A and SG13G2 resets its sensing diode and writes a burst of ten samples into in-pixel MIM
cells through an NMOS write amplifier. A source follower then reads the cells out destructively onto
the column line. The design is given in "Arupix architecture", and the findings R1 to R21 in "Design
review of the architecture". This note keeps our own table of those findings, with the fix we took and
the test or run that holds each one. It then adds three cases from a second review of the plan.

State of the project
--------------------

We have built these parts:

- the spec reader, ``arupix/spec.py``, with its tests in ``tests/test_spec.py``
- the sizing solver ``arupix size`` and the loads view ``arupix loads``, with their tests in
  ``tests/test_sizing.py``, and the sized design ``designs/faps_sky130.sized.yaml`` that the solver writes
- the schematic template
- the laygo2 layout, which follows the sized file's unit counts and sizes, with its tests in
  ``tests/test_layout.py``
- the transient proof bench ``benches/transient.sp``, which prints ``ow_preset_v`` and
  ``follower_margin_v`` for R1
- the coupling measurement ``arupix couplings``, with its tests in ``tests/test_couplings.py``
- the ngspice runner ``arupix/runner.py``, the device tables ``arupix/devices.py`` and the
  equations ``arupix/equations.py``, with their tests in ``tests/test_runner.py``,
  ``tests/test_devices.py`` and ``tests/test_equations.py``
- the predict bench ``arupix predict``, with its tests in ``tests/test_predict.py``, and the gmb fault
- the trim solver ``arupix/solvers/trim.py`` and the gain and settling benches, with their tests in
  ``tests/test_trim.py``, ``tests/test_gain.py`` and ``tests/test_settling.py``, and the fault MIN at
  half width
- the noise bench ``arupix noise`` and the droop bench ``arupix droop``, with their tests in
  ``tests/test_noise.py`` and ``tests/test_droop.py``
- the VRST replica bias cell vrst_bias, its schematic and laygo2 layout, with their tests in
  ``tests/test_bias.py``
- the crossing study ``arupix crossings``, with its tests in ``tests/test_crossings.py``
- the kit modules ``arupix/kits/``, with their tests in ``tests/test_kits.py`` and
  ``tests/test_sg13g2_models.py``
- the SG13G2 pixel and vrst_bias layouts in ``arupix/layout/sg13g2/``, with their tests in
  ``tests/test_layout_sg13g2.py`` and ``tests/test_bias_sg13g2.py``
- the signoff configurations of both kits

These parts are not built yet:

- the pattern, calibration and shifter benches
- the guard-ring check
- the row driver
- the noise, settling and droop benches, the crossing rows and the faults on SG13G2

Where the part that would test a finding is not built, the table names the row of signoff/pending
that stands for it. We treat such a finding as open until its row leaves the pending list.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With one WRITE line, MW1 opens near 2.6 V on the falling edge while MW2 stays on down to
       about 1.2 V, so MIN discharges OW in between. After a read preset at ss_cold every reading
       lands low and the bottom of the range cuts the follower off.
     - high
     - Separate lines WRITE_LOAD and WRITE_INPUT, with WRITE_INPUT falling 5 ns first. This is built
       in the design file and in the transient stimulus.
     - ``tests/test_benches.py`` checks the order of the edges. ``benches/transient.sp`` prints
       ``ow_preset_v`` and ``follower_margin_v`` at every corner, and no limits row holds them. In
       the signoff run of the redrawn layout OW sat at 1.40 V after the preset at ss_cold, and the
       follower kept 0.29 V of margin. The transient with the row driver's real edges waits for
       ``arupix:row_driver``, and the second review below shows that it can still fail.
   * - R2
     - At ss_cold the OW span that stays within 2% of a straight line is at most about 0.41 V. That
       holds about 16,400 e against the 20,000 e row, and the RST release costs up to 3,400 e more.
     - high
     - We budget from the simulated 2% span at ss_cold, with a wide follower at low current, which
       the design file has as MIR of two 2/0.5 units and a 1 uA column sink. At the upper gain edge 20,000 e may
       use at most 85% of the span after the reset step. VRST comes from a transient, and the linear
       range is fitted only over the points up to each charge.
     - The gain bench fits the linear range as the finding asks, at the code that the trim sweep
       chooses, and the solver takes the diode level from a transient of the RST release and the
       first write slot. The solver's headroom condition is not met. Four attempts are recorded in
       doc/sizing.md, with 1.105, 1.043, 0.996 and 0.987 of the linear OW span at ss_cold against 0.85.
       The committed design is the fourth, with the wider column sink of R19, and the third lost the
       follower floor. The column's linear
       range still meets the row, because the follower makes up part of the compression. In the
       sign-off run of commit c416bc8 it was 25,000 e at ss_cold, and the crossing study gave 23,333 e
       at ss_cold with low capacitors. The row ``linear_range`` holds it at every corner, and
       ``arupix:sizing`` keeps the unmet condition with its best figure.
   * - R3
     - MW1 is in series with the load at small overdrive and cancels most of the body term. The
       planned gain formula then reads 14% low, while the formula without gmb reads right, so the
       true equation fails the 10% row and the gmb fault passes.
     - high
     - MW1's W/L is at least four times the whole load's at code 3, and the equations carry MW1's
       series conductance.
     - ``review_problems`` in ``arupix/design.py`` holds the W/L rule, and ``tests/test_spec.py``
       calls it. ``test_predicted_gain_against_ac_at_ss_cold`` in ``tests/test_predict.py``
       compares the predicted A with an .ac run of the schematic amplifier at ss_cold, with MW1 at
       one and at four times the load. The predict bench holds A against the extracted pixel in the
       row ``prediction_gain`` at every corner, and the fault ``gmb_dropped`` must fail that row.
       doc/prediction.md gives the figures.
   * - R4
     - The amplifier and the memory switch share the sampled white noise, each with its own weight.
       Adding the amplifier terms to kT/CM counts kT/C twice, and the prediction row fails at every
       corner.
     - high
     - The equations carry the closed form of the two-pole network, and the switch's noise density
       comes from the device tables. kT/CM stays only as a bound in the ENC budget, and a NaN from
       .noise fails the comparison.
     - ``tests/test_equations.py`` compares the switch term and the amplifier term with .noise of
       the linear network of the finding (10 kOhm, 8 uS, 15 fF and 75 fF) within 5%, and feeds a NaN
       that must fail. The predict bench compares the switch term with .noise of the extracted pixel
       in the row ``prediction``, and fails on a NaN or a missing analysis.
       ``test_whole_enc_with_kt_over_cm_on_top_of_the_shared_write_noise_reads_high`` shows that the
       double count reads 1.7 times in variance. ``test_write_noise_against_noise_integration`` in
       ``tests/test_noise.py`` holds the noise bench's write noise on the cells within 35% of .noise of
       the write phase. The project's row ``noise_prediction`` holds the bench's ENC within 0.7 to 1.4
       times the equations' whole ENC. In the clean-clone CI run of commit ef3759c the ratio was 1.08,
       1.16 and 1.09 at tt, ss_cold and ff_hot.
   * - R5
     - The sizing solver undoes a fault planted in the pixel spec by re-sizing the load. A MIN at the
       kit's minimum width has no model at half width and stops ngspice, and a trim solver that
       raises when no code fits is a crash, not a catch.
     - high
     - MIN is drawn as at least two equal units. Rendering reads the committed design file without
       re-solving, so the fault is a patch that removes one MIN unit. The trim solver always prints
       its code and trim_error_pct.
     - ``review_problems`` holds the unit count, and ``tests/test_spec.py`` calls it. The fault
       ``min_half_width`` is a patch to the sized file. ``tests/test_layout.py`` applies it to a copy
       and checks that the netlist loses one MIN instance and that the layout changes only inside a
       box round the input pair. In the sign-off run of commit b48e935 the fault moved the chosen
       gain at ss_cold to 10.5% from the target, and the row ``trim_window`` failed there. At tt and
       ff_hot the fault's gain stayed within the window, because Cin falls with MIN's gate. The trim
       solver's tests in ``tests/test_trim.py`` feed it gains that no code reaches and check that it
       still chooses and reports.
   * - R6
     - With two base load units the trim steps are 12 to 18%, wider than the 12% window. A corner
       whose gain falls mid-step then misses the window on both neighbouring codes.
     - medium
     - At least four base units, with trim segments of one and two units. The steps are then at
       most 11% and the span reaches 0.76.
     - ``review_problems`` holds the unit counts, and ``tests/test_spec.py`` calls it.
       ``test_a_target_mid_step_stays_in_the_window`` in ``tests/test_trim.py`` places the target
       halfway between codes with steps of 11%. The solver's ``trim_step`` and ``trim_span``
       conditions hold, with the widest step at 7.9% of the target. The row ``trim_window`` holds at
       every corner, with 3.3, 1.4 and 2.1% at tt, ss_cold and ff_hot.
   * - R7
     - On SG13G2 the n+ diode has no nSD layer, so a check that looks for diodes the sky130 way finds
       none and passes with the ring deleted. A check of geometry alone also passes a closed ring
       that floats.
     - medium
     - The check requires exactly one diode per pixel, derives its layers per kit, and requires the
       diode in a hole of a closed p+ tap ring that is traced to the GND label on the first metal.
       The fault runs the check as command and says.
     - Not built. It stands on ``arupix:guard_ring``.
   * - R8
     - At ff_hot kT is 19% up and the MIM capacitors are at their low corner. The plan's write noise
       alone then reaches 27.4 e after CDS on sky130 and 31.6 e on SG13G2, and the missing preset
       term adds about 11 e per CDS pair.
     - high
     - We budget at ff_hot with low capacitors, add the preset term to the equations, take CM near
       the area limit and keep COW large and A low. The preset share is subtracted using the first
       column sample, as the transient bench already does. At least 12 e must be left for readout,
       and the total must stay 15% under 30 e.
     - ``tests/test_equations.py`` checks the MIN, MBI, switch, preset, reset and readout terms
       against hand values at 85 C. The noise bench measures ENC after CDS at every corner with a
       noise source on every device, in every phase. In the clean-clone CI run of commit ef3759c it
       gave 27.86 e at ff_hot with a standard error of 1.39 e, which meets the 30 e row but not the
       15% margin. The SG13G2 bench stands on ``faps_sg13g2:*``.
   * - R9
     - The benches cost far more time than planned. A calibration sample takes 25 to 45 s, a
       one-minute noise bench gives only about 15 independent pairs, and the full set comes to
       about 80 core-minutes a kit.
     - high
     - Every corner and sample runs in its own process, the calibration folds its injections into
       one burst, and the noise bench uses at least 200 pairs with 15% margin on ENC. CI is timed on
       2 cores.
     - The runner gives every run its own folder and one thread. The noise bench uses 205 pairs with
       200 degrees of freedom, a standard error of 5%, and took 2.5 core-minutes a corner on the
       extracted pixel. ``make test`` prints the core-minutes of every bench and fault after
       ``arupix cost``, and the closing note of each stop gives the clean-clone CI time on 2 cores.
   * - R10
     - At the top of the range at ss_cold a 0.42/0.5 memory switch has 38 to 89 kOhm. Its Ron CM
       adds 2.8 to 6.7 ns to the amplifier's 12 ns and leaves about 1.4% error after 80 ns.
     - medium
     - The amplifier time constant plus Ron CM is held at 15 ns or less there, with memory switches
       1 to 2 um wide whose junctions count in Cstray.
     - ``review_problems`` holds the switch width, and ``tests/test_spec.py`` calls it. The
       solver's ``settling`` condition gives 8.7 ns at the top of the range at ss_cold. The settling
       bench writes full scale at 20,000 e, scaled by the INJ coupling of the corner, so at ss_cold
       each full-scale cell ends its step at the top of the range. The row ``settling_error`` holds
       at every corner, with 0.011% at ss_cold. ``test_settling_error_against_a_long_slot`` in
       ``tests/test_settling.py`` checks the measure against a slot ten times as long.
   * - R11
     - The plan stated the leakage budget as 5 fA, where 7.5 mV on 75 fF over 100 us is 5.6 pA. The
       default gmin then looked far larger than the budget, when it is about a quarter of it.
     - low
     - The plan states 5.6 pA, and the droop bench still sets gmin to 1e-15.
     - The droop bench sets gmin to 1e-15 and names it in every title line.
       ``test_default_gmin_droop_grows_by_gmin_over_cm`` in ``tests/test_droop.py`` runs the droop at
       the default gmin as the second simulation of the same figure, and its growth must match gmin
       times the level times the hold over the node capacitance within 30%.
       ``test_the_hand_figure_follows_the_leakage`` and the 85 C test beside it hold the droop against
       the storage node's leakage from .op. The row ``hold_droop`` holds at every process corner, with
       at most 0.37 e at 27 C in the clean-clone CI run of commit ef3759c.
   * - R12
     - On SG13G2 each top plate is reached from TopMetal1 through TopVia1 on a Metal5 island in a hole
       of the GND plate, and TopMetal1 needs 1.64 um between pads. The sky130 slot would give 50.9 fF at
       ff_hot, charge sharing would fall to about 0.77, and the ss_cold linear range to about 20,300 e.
     - high
     - The plate, island and shield geometry is data of each kit's layout technology, and the solver's
       plate condition and the sized CM read the kit's slot. On SG13G2 the slot is 9.33 x 4.28 um, 59.9 fF
       at 1.5 fF/um2, because every MIM keeps its 0.6 um of Metal5 inside its own cell. Cstray was cut
       rather than the target gain: OW has 3.15 fF of wiring to ground against 5.85 fF on sky130, and the
       solver predicts a charge sharing of 0.823 at tt and 0.832 at ss_cold, with the same 15.5 uV/e
       target.
     - ``test_the_plate_cell_is_clean_under_the_kit_decks`` runs the plate and pad cell under the
       kit's KLayout decks, ``test_a_wider_plate_or_closer_straps_break_the_pad_space`` shows that a
       plate 20 nm wider or straps 0.1 um closer fail TM1.b, and ``test_the_plates_fill_the_slot``
       holds the drawn plates to the slot, all in ``tests/test_layout_sg13g2.py``.
       ``test_committed_design_is_the_solvers_output`` in ``tests/test_sizing.py`` re-runs the SG13G2
       solver against the slot. The row ``linear_range`` of signoff/faps_sg13g2.toml measures the gain
       bench's linear range at ss_cold on the extracted pixel, in every sign-off; doc/sg13g2.md gives
       its figure.
   * - R13
     - The noise bench as planned divides by the best-fit slope of the gain sweep, which reads 17%
       high at ff_hot, and reserves a readout term that the 200 fF column alone exceeds.
     - high
     - The noise bench refers the pair rms by the slope over the first two steps of the sweep at the
       same corner and code, which the gain bench prints as ``zero_signal_uv_per_e``. The readout term
       is computed from the column load, with a hold capacitor of 1 pF that the pixel spec states,
       and the solver's noise condition carries it, referred through the zero-signal gain at ff_hot
       with low capacitors.
     - ``tests/test_gain.py`` checks the zero-signal slope on synthetic points, and
       ``test_zero_signal_slope_against_the_small_signal_column_gain`` compares it with the .ac gain
       at zero signal on the schematic at ff_hot within 8%. It was a listed miss at 19.72 against
       21.61 uV/e on the fixed-VRST design, and it passes on the replica-biased design. On the
       extracted pixel of commit c416bc8 the bench's slope at ff_hot is 15.61 uV/e against 15.39 uV/e
       from predict's .ac, and the best fit 15.65 uV/e. ``tests/test_equations.py`` compares the readout term with .noise
       of a linear column network within 5%, and ``tests/test_sizing.py`` checks the noise condition
       just inside and just past its limit.
   * - R14
     - Every OW level hangs from VDD while the follower floor hangs from ground. With VRST fixed, MIN
       carries far more current at fast and hot, so at fast, 85 C and 3.135 V OW at reset reads under
       the follower floor, and no trim code meets both the linear range and the window.
     - high
     - VRST comes from the cell vrst_bias outside the array, a diode-connected copy of MIN's units fed
       through a PMOS mirror by a reference current on its own port IREF. The solver sets the
       reference current, solves tt and ff_hot at 3.135 V as corners of their own, and holds the
       follower floor on the charge-shared read level at the three low-supply corners.
     - The crossing study ``arupix crossings`` (doc/crossings.md) found fast, hot and 3.135 V failing
       on the fixed-VRST design of commit 26a59b2, at 14.33% trim error with low capacitors and
       22.87% with high. On the replica-biased design of commit c416bc8 every crossing met every row
       it runs. The row ``trim_window_ff_hot_low_supply`` runs the gain bench at ff_hot with vdd
       3.135 V in every sign-off, and read 3.75% in the sign-off run of c416bc8. The predict bench
       prints the replica's VRST from the tables and from its .op, and
       ``test_replica_level_against_the_schematic_bias_cell`` holds the two within 10 mV at tt.

   * - R15
     - 2 cores for 60 minutes are 120 core-minutes for both kits, and the full bench set counts about 160.
     - high
     - The trim sweep runs once per corner and netlist, device tables are built once and shared by predict,
       the solver test and the fault copies, and each crossing row names its one transistor corner.
     - ``make test`` prints the core-minutes of every bench and kit through ``arupix cost``, and each
       closing note gives the clean-clone CI time on 2 cores with that table.
   * - R16
     - On SG13G2 a diode without its Recog.diode marker, or under ThickGateOx, passes a guard-ring check
       that looks for Activ outside pSD, while no dantenna is extracted.
     - low
     - The check takes the diode as Activ with Recog.diode, outside pSD, NWell and ThickGateOx.
     - Not built. It stands on ``arupix:guard_ring``.
   * - R17
     - MW1 opens when far-end WRITE_LOAD falls under about 2.6 V and MW2 only under about 1.2 V, so RC
       edges need a stagger of more than 0.77 tau, and WRITE_LOAD is low for only 5 ns between slots.
     - high
     - The stagger is judged at the switch thresholds at the far end of a row of 40 pixels, and the slot
       is re-timed where the driver cannot give it.
     - Open. The shifter bench that prints the far-end margin is built with the sky130 row driver
       (issue 24), and the pixel benches on replayed far-end edges with the SG13G2 driver (issue 25). It
       stands on ``arupix:row_driver``.
   * - R18
     - The latch is weakest at 3.465 V with the lowest logic supply, slow NMOS and fast PMOS, where the PMOS
       gate drive is the whole VDD. The locked corners never reach that case.
     - high
     - VDD and VDDL are separate axes of the driver's crossing study, the latch is sized at that case
       with a stated margin, and a row runs shifter_levels at ss_cold with ``at = {vdd = 3.465}``.
     - Open. The row and the driver's study come with the row driver (issues 24 and 25), and stand on
       ``arupix:row_driver`` and ``faps_sky130:spec:shifter_levels``.
   * - R19
     - On sky130 fs carries the slowest thick-oxide NMOS, but the pixel was sized and signed off at ss.
       The design review's runs at fs and 3.135 V gave a trim error of 9.1% at 85 C and a follower margin of
       -3 mV at -20 C.
     - high
     - The crossing study is the full factorial of the kit's five process corners, both supply ends,
       both temperature ends and both capacitor corners. The solver takes the crossings that failed as
       corners of its own (the spec's sizing_crossings), and a failing skewed crossing enters CI as the
       [[corner]] fs_cold, with its temperature crossing as rows with ``at``.
     - ``arupix crossings`` ran the 40 sky130 crossings (doc/crossings.md). Five missed, all at the lowest
       supply and all at code 0: the follower margin at fs and -20 C with either capacitor corner and at
       fs, 85 C with high capacitors, and the trim window at fs, 85 C (9.0 and 11.4%), at fs, -20 C with
       high capacitors (7.3%) and at ss, 85 C with high capacitors (6.02%). A column sink of 8/2 in place
       of 2/2 mends the follower margin and the ss crossing, and the rows follower_margin,
       follower_margin_fs_hot and trim_window_ss_hot hold them in CI. The trim window at fs and the
       lowest supply stays unmet with its best figures, on ``faps_sky130:spec:trim_window`` and
       ``faps_sky130:spec:trim_window_fs_hot``, because the corner spread of the code 0 gain exceeds the
       trim's span. The attempts are recorded in doc/crossings.md. ``tests/test_crossings.py`` checks the
       factorial of both kits, and ``tests/test_sizing.py`` the solver's crossing corners.
   * - R20
     - 30 calibration samples a kit and the driver inside every pixel bench would break the CI budget.
     - high
     - A calibration sample stays near 10 core-seconds, and the driver and its 40 lines run once per
       corner into a store that the pixel benches replay.
     - Open. The calibration bench comes with issue 23 and the replayed edges with issue 25, on
       ``arupix:calibration`` and ``arupix:row_driver``. The core-minute table of each CI run holds the
       budget of what is built.
   * - R21
     - The SG13G2 diode leaks about 285 pA at 85 C, 178 e a slot, which grows with the cell index as the
       sweep's charges do and reads as about 5% of extra gain.
     - medium
     - The gain bench subtracts a dark burst of the same timing cell by cell before it fits, and prints
       dark_e_per_slot with a check against the kit's diode alone.
     - ``tests/test_gain.py`` subtracts a synthetic dark ramp and fails a dark burst that is missing,
       short or garbled, and ``tests/test_trim.py`` fails a stored one. ``tests/test_sg13g2_models.py``
       holds the diode probe to the kit's 71 and 285 pA. The row dark_signal_against_the_diode of
       signoff/faps_sg13g2.toml holds the bench's dark signal within 0.8 to 1.2 of the diode's leakage
       times the slot over q, at ff_hot. doc/gain_and_settling.md gives the figures.
   * - Flicker
     - MIN's flicker, 54 times its channel noise at 1 MHz, reaches cells written 900 ns apart. Bench
       and equations ignored it.
     - high
     - Sources and the MIN term carry flicker, and cells 9 and 0 pair.
     - Unmet, on ``faps_sky130:spec:enc_cds`` and ``enc_cds_far``.

Second review of the plan
-------------------------

A second look at the plan found three more cases in which a bench can pass a design that fails.
We ran one simulation, for the first case. The other two rest on the parts that are not built yet,
and we checked them by calculation only.

Row driver edges against the write order
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 5 ns stagger of R1 holds for the sharp edges of the rendered stimulus, which is what the pixel
benches use. At the far end of a row line both edges are slow. MW1, with its source on OW, opens
when WRITE_LOAD falls to about 2.6 V, while MW2 opens only when WRITE_INPUT reaches about 1.2 V.
With a slow fall MW1 opens first, and MIN empties OW as in R1.

We ran the transient proof bench on signoff's extracted netlist of commit 70f04c7, at tt and at
ss_cold, once as committed and once with both write lines fed through 10 kOhm and 1 pF. The results
were as follows.

.. list-table::
   :header-rows: 1

   * - Write edges
     - Corner
     - OW after the preset
     - Follower margin
   * - 1 ns, 5 ns stagger
     - tt
     - 1.67 V
     - 0.43 V
   * - 10 ns, 5 ns stagger
     - tt
     - 0.42 V
     - -0.16 V
   * - 10 ns, 15 ns stagger
     - tt
     - 1.63 V
     - 0.42 V
   * - 1 ns, 5 ns stagger
     - ss_cold
     - 1.49 V
     - 0.26 V
   * - 10 ns, 5 ns stagger
     - ss_cold
     - 0.48 V
     - -0.14 V
   * - 10 ns, 15 ns stagger
     - ss_cold
     - 1.48 V
     - 0.26 V

With the slow edges OW fell to about 0.45 V after every write slot and every preset, and the first
column sample was taken with the follower cut off. The samples on CM were not harmed, because each is
taken before the write lines fall. A 15 ns stagger cured it at both corners. To fit, that run also
moved the SAMPLE fall of each write slot 10 ns earlier, so it does not separate the two changes.

The case holds. The rule is that the pixel benches must be driven with far-end waveforms recorded
from the extracted row driver at the same corner, each line with its own load of 40 pixels, and the
stagger is widened until MW2 opens first.

Status: still open. It stands on ``arupix:row_driver``, whose pending row carries the rule.

Trim code of the other benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Only the gain bench is held to the chosen trim code. The input-referred amplifier noise goes as
sqrt(A + 1) / A, and code 3 lowers A by about a quarter, so the noise at code 3 is about 21% above
that at code 0. A noise bench left at code 0 reads about 21% low for a corner that needs code 3.
Settling moves the other way and is slowest at code 0, so no single code serves every bench.

The rule is that at each corner the gain sweep chooses the code first. Every other pixel bench then
runs at that code and prints it.

Status: fixed. The gain sweep at the four codes runs once per corner and extracted netlist, and
the gain, settling, transient, noise and droop benches read its choice, run at that code and print
it. ``tests/test_trim.py`` checks that two benches which start together run the sweep once, and
that a garbled, stale or failed result fails.

Start of the settling write
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planned settling bench reads the inverse pattern out destructively before it writes the measured
burst. The read leaves each cell at (CM VM + Cstray VP) / (CM + Cstray), not at the opposite level.
With a 15% stray share the measured write starts about a quarter closer to its target, and its error
reads about a quarter low.

The rule is that the measured burst is written directly over the inverse pattern, without reading it
out. A second burst starts with every cell at 0 V, and the bench reports the worse of the two.

Status: fixed. The settling bench runs three cases, the inverse pattern read out, the inverse
pattern not read out and every storage node at 0 V, and reports the worst cell of the worst case.
The case with the nodes at 0 V was the worst at every corner in the sign-off run of commit b48e935,
and every case stayed under 0.02%.
