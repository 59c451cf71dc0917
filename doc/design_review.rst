========================
GYRE design review table
========================

1. Plan review
==============

The findings below came from working concrete cases through the plan at the
worst corner before design work. Each row gives the failing case, its
severity, the fix taken into the design, and the bench or test that covers it. A bench named
here is a deck under ``benches/`` judged by ``signoff``. Where a row is not
yet met, ``signoff/pending`` lists it with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Mean output under mismatch at 3.4 mA: a minimum-length OTA load pair
       gives about 11 mV sigma of offset, so 3 sigma exceeds 20 mV.
     - serious
     - Input pair of at least 8 um2, long load pair of at least 15 um2 with
       its VSG matched to the pass device at the target, output resistance
       set by a res_high_po resistor.
     - ``steady`` under 6 mismatch samples a corner (row ``mean_output``),
       ``loop_ac`` (row ``phase_margin``).
   * - R2
     - Triode switch units at ff, 1.98 V, 85 C carry nearly the auxiliary
       target, so the low dither state cuts the auxiliary LDO off.
     - serious
     - Saturated current cells on an on-level rail ``vgon`` from a replica
       loop, so unit current and target both follow VREF over res_high_po.
     - ``steady`` at ff_hot (row ``ripple``), and ``aux_min_ma`` printed by
       ``steady``.
   * - R3
     - Sense copy drain at 0.3 V against the pass drain at 1.2 V shifts the
       trip to about 0.47 mA and adds 10 to 14 % sigma.
     - serious
     - PMOS cascode on the copy, biased from a diode hung from VOUT. The copy
       is drawn as one finger of the pass array.
     - ``aux_mean_ma`` printed by ``steady``. Layout matching is not drawn
       yet.
   * - R4
     - ``code_out`` reloaded at every reversal of a one-unit dither, and
       stale at code 0 or 63.
     - serious
     - Lower code of the dither pair after two reversals in a row, or the
       code after two clocks asking past an end. ``en`` low clears it.
     - ``code_out_changes`` printed by ``steady``, and ``logic`` (row
       ``logic_bench``: loads at each of the three rules).
   * - R5
     - A bias stuck at zero reads ready at 0 us against its own final
       current.
     - serious
     - Reference current from a DC point with ``.nodeset`` at the same
       corner. A zero-state run and a 1 ms supply ramp, no value if the
       current never arrives.
     - ``bias_start`` (row ``bias_start``). The planted start-up fault is not
       built yet.
   * - R6
     - A first entry into the 3 % band passes an output that only crosses
       it on its way to 1.55 V.
     - serious
     - ``settle_us`` is the last entry into the band in a 100 us run, with no
       value when VOUT ends outside.
     - ``startup`` (row ``startup``) and the ``settle`` tests of
       ``tests/measure.test``. The planted swapped-input fault is not built
       yet.
   * - R7
     - At ss_cold the OTA tail falls to 0.64x, so a gate pole set by
       transistor output resistance drops below the unity gain.
     - serious
     - Output resistance from res_high_po with a constant-gm bias, gate pole
       at 1.5 times the unity gain at the top of the dither band.
     - ``loop_ac`` at four loads and three corners (row ``phase_margin``).
   * - M1
     - The target follows the sheet resistance of the sense resistor
       (0.54 to 0.68 mA).
     - minor
     - Stated as such. The unit current follows the same resistor type.
     - ``steady``.
   * - M2
     - Dropping ``test`` at code 63 leaves VOUT near 1.6 V for about 50 us.
     - minor
     - ``test`` is taken at the rising edge of ``en``. Test mode ends only
       with ``en`` low.
     - ``logic`` (row ``logic_bench``: ``test`` sampled at the rising edge
       of ``en``, forced code with the assist off).
   * - M3
     - Budget figures stated twice with different values.
     - minor
     - Each figure stated once.
     - Document only.
   * - M4
     - CI time without margin for XSPICE time steps, extraction and faults.
     - minor
     - Every deck sets its maximum time step and ``minutes``. The first
       whole-circuit bench was timed before the others were written.
     - Elapsed time printed by ``.ci/run``.
   * - M5
     - The 400 kOhm tap loads VREF, so a 1 mV error needs a source of at
       most 300 Ohm.
     - minor
     - ``vref`` specified from a buffered source of at most 300 Ohm, and
       driven so by every whole-circuit bench.
     - ``steady`` (row ``mean_output``).
   * - M6
     - Unit 64 never switches, so "spare units" was ambiguous.
     - minor
     - ``spare_units`` is 63 minus the upper code of the dither.
     - ``full_load`` (row ``spare_units``) and the ``codes`` tests.
   * - M7
     - The d_cosim bridges draw no current, so the controller is missing from
       ``iq_ua``.
     - minor
     - The flow bench's power of the routed controller at 1 MHz stands in
       ``steady`` as a current source from ``vin`` (case D1).
     - ``steady`` (rows ``quiescent`` and ``efficiency``), ``flow``.
   * - A1
     - The replica loop of R2 is itself a feedback amplifier.
     - serious
     - Phase margin shown with no unit and with every unit on ``vgon``.
     - ``bias_loop`` (row ``array_bias_margin``).

2. Second review
================

Two further cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A release from 10 mA to 0.1 mA at code 47: the array still sources
       9.4 mA into 10 nF, so VOUT reaches VIN within about 1 us and stays
       there for about 100 us while the code counts down. A clocked decision
       acts too late to help.
     - serious
     - ``release_clamp``, a continuous-time comparator on a res_high_po
       divider of VOUT against VREF, pulls ``allow`` low about 64 mV above
       VREF. Every unit driver is a NAND of its code bit and ``allow``, so
       the whole array turns off within about 20 ns while the code counts
       down. The clamp is held off in test mode and while ``en`` is low.
     - ``release`` (10 to 0.1 mA, project row ``release_overshoot``, at most
       100 mV), and the release overshoot printed by ``load_step``.
   * - C2
     - A slow sense filter makes the loop dither over three codes in four
       clocks (up, down, down, up) with no two reversals in a row, so
       ``code_out`` never loads.
     - serious
     - The controller also treats the code as settled after eight clocks
       within a span of two units and then loads the lowest code, unless
       ``code_out`` already lies in that span. The sense filter is kept at
       about 100 ns.
     - ``gyre_ctrl``, ``code_out_changes`` of ``steady``, and ``logic`` (row
       ``logic_bench``: the four-clock dither over three codes).

3. Review of the first landing
==============================

The landed first cut was run at its corners on its schematic netlists. Every
locked row held, and the cases below showed where the margin was too thin or
a condition outside the rows failed. Figures of the fixes are in the README's
table of results and in ``doc/runs/``, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - 0.1 mA with the code at 0: the auxiliary OTA's gain of about 6 leaves
       VOUT 42.9 mV high at ff_hot.
     - serious
     - Four 5 pF MIM units in series with the 125 kOhm output resistor of
       the OTA, so the resistor sets R_out only above a lag zero near
       64 kHz and the DC gain is the OTA's own (24 to 64 over corners).
     - ``light_load`` (project row ``light_load``, every corner), and
       ``loop_ac`` at 0.1 mA.
   * - L2
     - Mean output at ff_hot: nominal 1.2148 V, 30-sample nominal plus
       3 sigma 1.2216 V.
     - serious
     - That of L1. ``make mismatch`` then found one ff_hot sample settling
       late after the reference ramp (47.45 mV of ripple), because the
       VREF detector in ``array_bias`` tripped near VIN/2 and let the code
       run ahead of the array. Its load is now 20 um long, so it trips at
       VREF 0.67 to 0.70 V at every corner.
     - ``steady`` (row ``mean_output``), and ``make mismatch`` with
       30 samples at each corner (``doc/runs/mismatch.md``).
   * - L3
     - Spare units at ss_cold, 85 C, 1.62 V: 8 nominal, sigma 4.7 units
       from one 0.3 um2 replica finger.
     - serious
     - Unit and replica at L = 0.18 um and the replica resistor at
       233 kOhm, so a unit carries 0.26 mA and 10 mA needs about 42 units.
       The replica's own mismatch is unchanged, and the margin comes from
       the larger unit.
     - ``full_load`` (row ``spare_units``), and ``make mismatch`` at
       ss_cold and 85 C.
   * - L4
     - Design notes cited files under ``build/`` that were never committed,
       one of them in Python.
     - minor
     - Every figure in ``doc/notes/`` now names a committed bench
       (``aux_ldo_vsg``, ``aux_ldo_loop``, ``aux_ldo_dc`` among them).
     - Document only.
   * - L5
     - No block page for ``aux_ldo`` or ``release_clamp``.
     - minor
     - ``doc/blocks/aux_ldo.md`` and ``doc/blocks/release_clamp.md``.
     - Document only.
   * - L6
     - ``bias_start`` loaded the bias with ideal sources through 1 kOhm.
     - minor
     - Each output is loaded by the input pair or diode that it feeds, and
       the rail and the pins around the bias start at their initial values
       so a supply step does not start the core by itself.
     - ``bias_start`` (rows ``bias_start`` of both configurations) and the
       planted fault ``bias_start_slip``.
   * - L7
     - ff_hot, code 0, 10 uA: 64 off units and the off pass device leak
       about 30 uA into VOUT, which climbs to 1.469 V. With ``en`` low VOUT
       rests at 1.455 V.
     - serious
     - Units at L = 0.18 um leak about 10 nA each at ff_hot. New leaf cell
       ``output_discharge``: an NMOS switch from VOUT to ground, driven
       from ``en`` (not ``assist_en``, which is low in test mode too).
     - The sleep sequence of ``wake`` (project row ``sleep_load``; a bench
       ``sleep`` of its own until the undershoot clamp) and ``disabled``
       (project row ``disabled_output``), every corner.
   * - L8
     - ff_hot dithers over codes 12 to 14 with 9.3 mV of ripple, because
       ``vgon`` recovers from each unit's kick in 0.86 us.
     - minor
     - ``vgon`` decoupling at 18 pF, so the array step is 93 to 96 %
       settled 500 ns after it. Not met in full after three recorded
       attempts: with one comparator threshold, a code whose settled
       auxiliary current lies near the target is decided both ways, so
       the dither spans three codes at tt and ff_hot and the ripple is
       10.8 and 11.2 mV, above its 10 mV design target. The 0.2 mA unit
       that gives a one-unit dither fails L3 (note on the ``vgon`` kick,
       section 5).
     - ``steady`` (row ``ripple``, limit 20 mV), and the code span that it
       prints.
   * - L9
     - ``vsense`` had 0.97 pF behind 48.7 kOhm and ``vtap`` 1.98 pF behind
       73 kOhm, so the kicks differed and moved the threshold by about
       6 mV.
     - minor
     - Both inputs see 75 kOhm of res_high_po units and 0.6 pF of MIM.
     - ``comparator_decide``, driven through copies of the aux_ldo's own
       networks (kicks within 3 % of each other at every corner).
   * - L10
     - No power-on reset. With ``en`` high while VIN ramps, the flops start
       unknown, and a mode flop that powers up set holds the part in test
       mode with VOUT near 0 until ``en`` toggles. The reset test counted
       6397 unknown output bits over 32 power-up cases (Icarus, RTL).
     - serious
     - New leaf cell ``power_on_reset``: a VIN/2 divider of two matched
       PMOS diodes drives an NMOS sensor against low-VT pull-ups, so
       ``por_n`` rises at about two NMOS thresholds, 0.98 to 1.35 V over
       the corners (``por_start``, schematic), at 0.2 to 0.7 uA.
       ``por_n`` clears the mode flop and the reset synchroniser of
       ``gyre_ctrl``, so a part powered up with ``en`` high runs in normal
       mode.
     - ``logic`` (row ``logic_reset``: no unknown output from any power-up
       state of ``en`` and ``test``), ``por_start`` (project rows
       ``por_release`` and ``por_ready``) and ``power_up`` (project row
       ``power_up``: 20 us VIN ramp with ``en`` strapped high).

4. Review of the model, the controller's flow and the planted faults
====================================================================

Taking the controller through the stock flow and characterising the model
changed the figures below. Each fix is in the design or its benches, and the
notes in ``doc/notes/`` give the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The controller's supply current was an estimate of 1 uA. The flow's
       default activity gave 14.52 uW at 1.8 V (8.07 uA), which would have
       brought the quiescent figure at tt to 50.05 uA.
     - serious
     - Clock tree of clkbuf_2 and clkbuf_4 only. Activity from a gate-level
       Icarus run of the routed netlist under a one-unit dither at 1 MHz:
       10.58 uW (5.88 uA at 1.8 V, tt_025C_1v80). ``steady`` carries it as
       a current source that scales with the rail.
     - ``flow`` (``power_uw``, ``current_ua``), ``steady`` (rows
       ``quiescent`` and ``efficiency``).
   * - D2
     - ``iq_ua`` counted the charge that the 10 nF output capacitor took
       over the 15 us window: 4.30 uA at tt, and -2.1 to 3.8 uA over the
       six mismatch samples, one of which read 50.42 uA.
     - serious
     - The mean currents of the output and decoupling capacitors over the
       window are taken from the supply current. At tt the quiescent
       current reads 43.96 uA and the efficiency 98.72 %.
     - ``steady`` (rows ``quiescent`` and ``efficiency``).
   * - D3
     - A comparator input device at half width moved the model's
       comparator offset to 50 mV but left ``model_undershoot`` at 1.67 mV,
       because the model is characterised from the same netlists as the
       transistor step that it is compared with.
     - minor
     - The planted circuit fault draws the unit current device four times
       too wide instead. The model's unit current rises from 257.2 to
       1028.6 uA at tt, and ``test_mode`` fails at 0.142 mV. The comparator
       is checked on the tester through the settled ``code_out``
       (datasheet, tester procedure).
     - planted fault ``model_circuit_slip``.


5. Review of the corners-and-layout landing
===========================================

The landing with ``aux_ldo`` and ``bias`` drawn was run through mode changes
and band-edge cases with their extraction. Every row held, and the cases
below failed outside the rows or showed a figure that the documents stated
wrongly. Figures of the fixes are in the README's table of results, which
names its CI run, and in ``doc/runs/``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L11
     - 10 uA sleep load, then a 3.39 mA step with a 100 ns edge: VOUT fell
       83.4 mV at tt, 78.8 mV at ss_cold and 72.7 mV at ff_hot, because the
       auxiliary pass gate rested near its off state.
     - serious
     - ``undershoot_clamp``: units 1 to 8 on while the code is 0 and
       VOUT is 13 to 19 mV low (``doc/notes/gyre-wake-undershoot.md``,
       section 6 below). The 40 mV design target is not met
       (``signoff/pending``).
     - ``wake`` (project row ``wake_undershoot``, every corner, with the
       time outside 1.2 V +/- 3 %), ``make wake-mismatch``
       (``doc/runs/wake_mismatch.md``), and the wakes to 1, 1.7 and 10 mA
       of ``make transitions`` (``doc/runs/transitions.md``).
   * - L12
     - ``en`` low for 3 us with VREF held at 1.2 V drew 72 mA through the
       pass device and overshot to 1.2626 V; a 200 ns low pulse discharged
       VOUT to 0.870 V.
     - minor
     - The datasheet states the enable conditions (VREF ramping after
       ``en`` rises, the shortest ``en`` low time) with the figures of
       the design as it now stands.
     - ``enable_pulse`` of ``make transitions``, datasheet sections 3
       and 9.
   * - L13
     - 3.4 mA to 10 uA at ss_cold: VOUT peaked at 1.2628 V and stayed above
       1.236 V for 24.5 us.
     - minor
     - The undershoot clamp does not act on a release, so the release
       clamp and the count-down set this case as before. Stated in the
       datasheet with its run.
     - ``sleep_entry`` of ``make transitions``, datasheet section 9.
   * - L14
     - The sleep figure projected the drift of its last 30 us over
       1.2 ms and read 397.75 mV on a recovering output whose worst error
       was 16.9 mV.
     - minor
     - ``measure.tcl sleep`` finds the settled level from three thirds of
       the window, with a time constant no slower than the load's RC, and
       takes the worst error in the window beside it. The sleep sequence
       now runs inside ``wake``.
     - ``tests/measure.test`` (drifting, recovering, settled, ringing,
       missing and garbled inputs); row ``sleep_load``.
   * - L15
     - ``steady`` at ff_hot ran the code 9, 10, 11, 10 and ``code_out``
       read 11.
     - minor
     - One rule in the RTL, the logic bench, the datasheet and the
       tester procedure: after eight clocks within three codes whose
       lowest code appears in both halves, ``code_out`` loads that lowest
       code.
     - ``logic`` (three-code dither cases 9 to 11 and 10 to 12), planted
       fault ``logic_slip``.
   * - L16
     - ``iq_ua`` left out the tap's 3 uA drawn from VREF.
     - minor
     - The datasheet gives the reference input current beside the
       quiescent current, and the budget by block adds both.
     - ``make budget`` (``doc/runs/budget.md``), datasheet section 6.
   * - L17
     - The README's results table disagreed with CI, the ``aux_ldo`` page
       listed a wire-load estimate on a drawn block, and the decks loaded
       the kit from a fixed install path.
     - minor
     - README figures from the CI run that it names; the ``aux_ldo`` page
       gives what the schematic and the extraction hold; every deck loads
       ``$PDK_ROOT/sky130A``.
     - README, ``doc/blocks/aux_ldo.md``, ``benches/``.
   * - L18
     - ``make crossings`` predated the VREF detector change and left out
       the power-on reset.
     - minor
     - Rerun with ``por_start`` and the undershoot clamp's DC bench among
       its benches.
     - ``make crossings`` (``doc/runs/crossings.md``).

6. Break-it review of the undershoot clamp
==========================================

Before it was built, the plan of the undershoot clamp (lift units 1 to 8
or 12 whatever the code, and tell the controller to add units while
lifted) was given, with the requirements, to a review whose only task was
to break it with concrete cases. Its runs were nominal, with ``aux_ldo``
and ``bias`` extracted, against the landed design as a base. The fix taken
for W1 to W4, a clamp that acts only at code 0 and leaves the controller's
decision alone, was then run through the same cases. The review's own decks
are not part of the project, and each row names the bench or make target
that covers it here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Power-up with ``en`` high, 10 uA, ss_cold: ``lift`` rose while VOUT
       was still 0, the controller was told to add units while ``vgon``
       held them off, the code ran from 0 to 21, and VOUT overshot to
       1.2599 V with 16 trips of the release clamp (base 1.2136 V).
     - serious
     - The decision to the controller is the comparator's alone again,
       and ``lift`` acts only at code 0. The same case then peaks at
       1.2135 V with the code at most 2.
     - ``power_up`` (project row), ``startup``.
   * - W2
     - Start-up into 1.7 mA at ss_cold: overshoot to 1.2603 V, then a limit
       cycle of ``lift`` against the auxiliary LDO from 46 to 67 us, into
       which the 1.7 to 3.4 mA step fell (59.13 mV in the model bench's
       transistor step, and ``model_undershoot`` missed at 44.87 mV).
     - serious
     - That of W1. A lift whose eight units exceed the load carries VOUT
       up and then leaves the auxiliary LDO to take their current at
       once, so it re-fires; at code 0 the auxiliary LDO carries a wake
       only until the first unit. The same start-up then stays below
       1.2016 V with no lift after the ramp, and ``load_step`` at ss_cold
       reads 15.47 mV.
     - ``load_step`` (rows ``undershoot`` and ``undershoot_stretch``),
       ``model`` (row ``model_undershoot``).
   * - W3
     - ``lift`` fires in normal operation: once on the 1.7 to 3.4 mA step
       at tt, and the trip's highest mismatch sample at ss_cold lies
       6.0 mV below VREF against dither lows of 7.2 mV.
     - minor
     - That of W1: above code 0 a trip does nothing.
     - ``steady``, ``load_step``.
   * - W4
     - After a release from 3.4 to 1.7 mA at tt the clamp re-fired 29
       times in 10 us and the code drained to 0, because the lifted
       units hid the load from the sense copy; a wake to 1.7 mA re-fired
       11 times.
     - minor
     - That of W1.
     - ``make transitions`` (wakes to 1 and 1.7 mA at three corners).
   * - W5
     - A wake 10 us after a sleep entry, with VOUT still about 60 mV high
       and the code counting down, falls 144.6 mV from that level (base
       183.4 mV).
     - minor
     - Not fixed. On the design as built, a wake back to 3.4 mA at tt
       falls 160.5 mV 10 us after a sleep entry from 3.4 mA, 81.1 mV
       after 50 us, 47.0 mV after 70 us and 49.8 mV after 100 us, with the
       clamp lifting in each. VOUT is back within 3.2 mV of its sleep
       level after 50 us, so the larger fall comes from the auxiliary
       LDO, whose pass gate the overshoot drove off. The datasheet states
       the sleep time below which a wake is not within the undershoot
       limit.
     - ``sleep_wake`` of ``make transitions`` (gaps of 10 to 50 us,
       ``doc/runs/transitions.md``) and ``signoff sim
       benches/extra/transitions.toml sleep_wake --corner tt`` at gaps of
       70, 100 and 200 us; datasheet sections 4 and 9.
   * - W6
     - Wake to 10 mA from sleep: about 101 to 106 mV, outside
       1.2 V +/- 3 % for 1.4 to 1.9 us (on the design as built, 104.0 to
       106.2 mV and 1.6 to 2.5 us).
     - minor
     - Not fixed: eight units carry 2.1 mA, and the auxiliary LDO must
       take the rest from its resting state. Stated in the datasheet with
       its run.
     - ``make transitions`` (``wake`` with ``iwake`` = 9.99 mA).
   * - W7
     - ``en`` pulsed low with VREF up: restart overshoot to 1.2816 V and
       75 mA from the auxiliary LDO, the same as the base.
     - minor
     - That of L12 (enable conditions in the datasheet).
     - ``enable_pulse`` of ``make transitions``.

The review also found no case where ``lift`` fires in test mode or with
``en`` low, and none where it and the release clamp act together. The
clamp costs 3.2 uA from VIN at tt (5.6 uA at ff_hot) and 0.5 uA from VREF,
more than the 1 uA that the plan assumed.

7. Review of the model, flow and wake landing
=============================================

The landing that completed the specification was run from a clean clone
and then through mode changes and band-edge cases with its extraction.
The cases below were faults outside the rows, or figures that did not
measure what they claimed. Figures of the fixes come from the CI run that
the README names, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - ``steady`` at tt: the window of the mean, ripple, efficiency and
       quiescent figures opened at 45 us, on the dip to 1.1932 V that
       followed the 40 us reference ramp, so the 10.89 mV of ripple was
       partly the start-up.
     - minor
     - ``steady`` runs on the 10 us reference ramp of the other settled
       benches and judges 30 to 60 us, 20 us after the output has settled.
       Start-up on the 40 us ramp stays with ``startup`` and ``power_up``.
     - ``steady`` (rows ``mean_output``, ``ripple``, ``efficiency``,
       ``quiescent``).
   * - M2
     - The whole-circuit duty-cycle benches never ran at the crossings of
       the ranges.
     - minor
     - ``wake``, ``entry`` and ``full_wake`` join ``make crossings``, one
       run a crossing, with the new sink's block bench.
     - ``make crossings`` (``doc/runs/crossings.md``, not yet rerun with
       them, ``signoff/pending``).
   * - M3
     - ``steady`` at tt read 46.97 uA against the 50 uA row, with 3.51 uA
       more from VREF, before any detector of the duty-cycle work was
       added. ``array_bias`` drew 10.98 uA against 6 uA planned.
     - serious
     - ``array_bias``'s OTA runs on 2 uA with a wide weak-inversion pair
       (note on the array_bias tail current), and the undershoot clamp's
       tail and divider draw less. With the sink, the boost and the limit
       added, the figures are those of the ``quiescent`` row and
       ``make budget``.
     - ``steady`` (row ``quiescent``), ``make budget``
       (``doc/runs/budget.md``).
   * - M4
     - The model's wake from sleep fell 40.07 mV where the transistors
       fell 49.97 mV at tt, and its ripple was 3.60 mV where they showed
       5 to 11 mV, so the model's duty-cycle records were optimistic.
     - minor
     - ``make model-runs`` records the model against the transistors on
       the wake and the ripple at each corner, with a 5 mV design target
       on the wake, and the model carries the faster count-down and the
       output sink.
     - ``make model-runs`` (``doc/runs/model.md``, section 7: the wake
       within -3.89, -4.35 and +4.16 mV of the transistors at tt, ss_cold
       and ff_hot; the ripple 3.47, 3.15 and 10.38 mV against 9.40, 8.20
       and 10.98 mV).
   * - M5
     - The ``en`` restart's 136 mA was stated as drawn from VIN. It is
       the peak of the supply source behind 0.2 Ohm and 100 nF.
     - minor
     - The documents name these conditions.
     - Datasheet, sections 3 and 9.

8. Review of the plan beyond the specification
==============================================

The plan of the duty cycle, the hold band and the drawn array was given,
with the requirements, to one reviewer with no part in it, to break it by
reading and hand calculation. The findings of the duty cycle's part are
below, with the runs that now cover them. P4 (the drawn array's simulation
time), P5 (the hold band's thresholds) and P7 (``band`` at power-up)
belong to the hold band and the drawn array, which are not built yet, and
``signoff/pending`` lists them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Sleep entry from 10 mA at tt, code 36: a sink alone pulls VOUT
       through the release clamp's release level, ``allow`` rises with
       some 35 units on, and the clamp cycles until the code has counted
       down at one unit a clock, about 36 us outside 1.2 V +/- 3 %.
     - serious
     - The controller samples ``allow`` on the falling clock edge and,
       while it is low, loads (code - 1) >> 1 at each rising edge, so 36
       falls to 0 in five clocks and 12 in three. The output sink acts
       only at code 0. A release from 10 to 5 mA is cut once, 36 to 17,
       because the next falling-edge sample finds the array already short
       of the load.
     - ``entry`` (project row ``entry_settle``), ``release`` (project row
       ``release_settle``), the logic bench's count-down cases, partial
       releases of ``make transitions``.
   * - P2
     - Entry from 3.4 mA, then a wake back to 3.4 mA 15 us later at
       ss_cold: the OTA's gain turns VOUT held 5 to 13 mV above its sleep
       level into 0.15 to 0.35 V of pass gate beyond its rest, which
       drains at about 1.2 mV/us, so the wake falls as one from a pass
       device fully off.
     - serious
     - ``gate_limit`` holds the pass gate near a replica of its sleep
       rest while ``assist_en`` is high, through a new port ``gate`` of
       ``aux_ldo``.
     - ``entry`` (project row ``short_wake``: 30.78 mV at tt, 74.27 mV
       before the boost and the limit), wakes after gaps of 5 to 50 us in
       ``make transitions``.
   * - P3
     - Wake from 10 uA to 10 mA at ff_hot: the undershoot clamp trips
       18.5 mV below VREF from a sleep level 13 mV above it, so ``lift``
       rises about 105 ns after the edge, when VOUT has fallen 55 mV.
     - serious
     - ``aux_boost``: an error-driven adaptive bias of the auxiliary OTA,
       which adds tail current once VOUT is a few millivolts below VREF
       and dies with the error.
     - ``full_wake`` (project row ``full_wake``: 42.72, 38.91 and
       55.30 mV at tt, ss_cold and ff_hot, 104 to 106 mV before), ``wake``
       (row ``wake_undershoot``), wakes to 1 and 1.7 mA and the ``en``
       restart in ``make transitions``, ``loop_ac``.
   * - P6
     - Test mode into 350 Ohm: code 14 already gives 1.26 V, so a sink
       above +26 mV would flatten the remaining steps; a detector like the
       clamps' would take the quiescent current past 50 uA.
     - minor
     - The sink is gated by ``assist_en``, low in test mode, and its
       comparator needs no divider and draws 0.40 uA at tt from VIN. The
       boost adds 0.11 uA of its own and the gate limit 0.38 uA.
     - ``test_mode``, ``make budget``.
