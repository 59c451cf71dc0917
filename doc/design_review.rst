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
     - ``code_out_changes`` printed by ``steady``. The logic bench is not
       built yet.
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
     - ``settle_us`` is the last entry into the band in a 120 us run, with no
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
     - ``gyre_ctrl`` (``rtl/gyre_ctrl.sv``). The logic bench is not built yet.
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
     - 1 uA added to ``iq_ua`` as a labelled estimate.
     - ``steady`` (row ``quiescent``).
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
     - ``gyre_ctrl``, and ``code_out_changes`` of ``steady``. The logic bench
       sequence is not built yet.
