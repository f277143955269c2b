HYDRAC design review
====================

The architecture was reviewed before any design work by reviewers who had no
part in it, working concrete cases through it. A second reading of the plan
added C1 and C2. After the first transistor cut, a review of its runs added
T1 to T3, a review of the plan for the corners and layout added S1 to S5, and
the crossed corners added X1 and X2. The table below gives each failing case
that held, its severity, the fix (or the reason for none) and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the DFT kernel exp(-j w t) the first pulse table fired Q+ a
       quarter period after I+, so a perfect circuit read an image rejection
       of minus infinity and an I/Q swap read as perfect.
     - serious
     - lo_qp and lo_qn exchange windows, so Q leads I and the output is
       Re{(I + jQ) exp(j w t)}. The kernel is stated in the measurement.
     - ``tests/test_rf_benches.py``: ideal 25 % pulse trains give at least
       60 dB and a quadrant error below -60 dB; exchanged paths and an
       inverted Q sign give a negative image rejection. ``tx_axes`` prints
       the sign of the real circuit.
   * - R2
     - At slow_cold the g5v0d10v5 cascode had about 0.1 V of overdrive, its
       drain capacitance was missing from the budget, and the balun had no
       tuning, which cost 1.5 to 3.5 dB.
     - serious
     - Cascode gates at vdd, cascodes sized at slow_cold (w = 32 um, four
       fingers), both balun windings tuned with the measured drain
       capacitance, compression and balun loss budgeted.
     - ``make cascode`` (cascode_op at slow_cold and fast_hot), ``make
       balun`` (balun_zin: Zin and loss with the idle core and a test
       current at the carrier), ``tx_quadrants`` at every corner.
   * - R3
     - The capture could fall 9.2 ns after a code edge, the range line was
       driven by one flip-flop, reset left low range, and vbias settled in 40
       to 90 ns, so the first segments read 3 dB low.
     - serious
     - Reset sets full range, range and enables are buffered in each array,
       the counters start from a set state, codes change half a clk_code
       period before capture, and the measurement refuses a segment whose
       last two periods differ from the two before by more than 0.05 dB or
       0.3 deg.
     - ``make offsets`` (tx_modes with the code edge at four leads);
       ``tests/test_rf_benches.py`` refusal cases (ramp, phase drift,
       truncated window).
   * - R4
     - Each tail leaves saturation twice a period and kicks a shared vbias,
       so the axis codes overstated full code by about 0.6 dB.
     - serious
     - Each path takes vbias through its own kit resistor and MIM capacitor
       from a four-unit diode, about 50 dB of isolation at twice the
       carrier.
     - ``make superposition`` (tx_superposition at the three corners
       prints superposition_db); row ``model_agreement`` (the model bench,
       whose model takes its path gains from the axis codes, against the
       transistors at (63,63), at every corner).
   * - R5
     - A deck with a synthesized decoder had about 8,100 transistors and CI
       would have run about 85 minutes.
     - serious
     - The decoder runs as RTL through d_cosim with kit buffers to the
       cells, and faults aim at short benches. The model's table takes its
       shape from a static run of all 64 codes and its carrier correction
       from codes 32 and 63 (see C1).
     - README budget table: CPU seconds per simulated ns of tx_quadrants
       and the wall time of a whole sign-off run.
   * - R6
     - Half the vdd decoupling behind the best resistor still peaked at
       10 ohm with the 1 nH bond wire.
     - minor
     - 80 pF of the 100 pF behind 4 ohm of kit poly resistor, since raised
       to 90 pF (X2).
     - Row ``supply_impedance`` (supply_ac, peak at most 6.3 ohm at every
       corner and both ends of temperature).
   * - R7
     - A negative figure against a lone maximum might be refused by the
       sign-off tool.
     - minor
     - None needed: the refusal applies only to a positive maximum.
     - ``carrier_leakage`` and ``function`` rows are judged as printed in
       every sign-off run.
   * - C1
     - The model's INL samples codes 0, 16, 32, 48 and 63 only, so a row of
       eight cells wired to the row's last enable (steps of 8 LSB) passes
       every locked row.
     - serious
     - A static bench steps one array through all 64 codes and prints its
       INL and DNL, held by the project's own row ``array_inl``. The model
       takes the shape of its amplitude table from the same per-code run.
     - ``array_codes`` and ``model_inl`` at every corner; planted fault
       ``tests/faults/thermometer_rows.patch``, which fails both
       ``array_inl`` and ``inl``.
   * - C2
     - The tail makes the carrier amplitude proportional to iref, which had
       no tolerance; 45 uA would cost 0.9 dB at slow_cold and 55 uA would
       push the drain swing past 0.85 V at fast_hot.
     - serious
     - iref carries a tolerance of plus or minus 5 % in the port table,
       which the chip's bias block must meet. The nominal current was kept,
       because slow_cold at 47.5 uA still gives 7.37 dBm. The drain swing at
       fast_hot (about 0.9 V a side at 50 uA) stays open for the corner step.
     - ``make iref`` (tx_quadrants at slow_cold with 47.5 uA and at
       fast_hot with 52.5 uA, where the quadrant error is -37.0 dB).
   * - T1
     - A whole sign-off run took 535 CPU minutes and 127 minutes on eight
       cores, and a transmitter deck 15.1 CPU s a simulated ns, so a
       two-core machine could not finish within CI's 120 minutes.
     - serious
     - ``set xtrtol=3`` with reltol 3e-3, tail fingers 1 to 3 as one
       three-finger device behind one range switch (504 transistors fewer),
       image rejection from the two positive axis codes, and at most four
       runs at once. Holds are 8 carrier periods after the steps that
       ``make settle`` shows within 0.05 dB and 0.3 deg by the 5th period,
       and 12 after the turn-on to full code, the range step and (0,63) to
       (63,63). The first capture comes at 5.32 ns.
     - README budget table: CPU minutes and wall time of ``.ci/run`` from
       ``/usr/bin/time -v``, deck by deck.
   * - T2
     - The configuration's ``trtol=10`` did nothing, because ngspice forces
       trtol to 1 in a deck with XSPICE devices.
     - minor
     - Removed. The truncation error is loosened with ``set xtrtol=3``.
     - tx_quadrants at typical with and without the new setting: segment
       phasors within 0.030 dB and 0.10 deg, pout within 0.056 dB
       (doc/failures.md, item 5).
   * - T3
     - The full-code carrier drifted 0.16 dB over 83 ns as the main vbias
       node recovered from the first code step, so the quadrant error, the
       I/Q imbalance and superposition measured the order of the segments.
       The settling refusal compares two halves of one window and cannot
       see it.
     - serious
     - The main diode carries 1.4 mA in 28 tail-finger units, the path
       resistors are 104 ohm and the main node holds 30 pF, so the common
       step recovers in about 6 ns (bias_ac) for 1.85 mW more. Lower
       resistance alone did nothing, and smaller path capacitors raised the
       ripple as 1/C.
     - ``make settle`` (tx_settle_quadrants, tx_settle_modes and
       tx_settle_axes at the three corners: every code step of the
       transmitter benches, each held 16 periods, every window against the
       last four periods).
   * - S1
     - Recomputed deck by deck, 12-period holds with reltol 3e-3 alone left
       the run near 340 CPU minutes.
     - serious
     - The levers of T1, together.
     - As T1.
   * - S2
     - One model bench for INL and agreement made the thermometer fault
       rerun the whole transmitter at every corner.
     - serious
     - The inl row takes its figure from a short bench, model_inl, and the
       agreement stays on model.
     - The locked inl row names model_inl.inl_lsb. The thermometer fault
       reruns model_inl alone, and its CPU time is in the README budget
       table.
   * - S3
     - Holds that are not whole clk_code periods cannot exist, because the
       decoder registers on clk_code, and settling by the 4th period is
       ruled out by the balun's own ring-down.
     - serious
     - Every transmitter deck sets the hold of each segment as a whole
       number of clk_code periods (seg<k>_h), 8 carrier periods where
       ``make settle`` shows the step settled by the 5th and 12 elsewhere.
       hydrac.rf holds the same table.
     - ``tests/test_rf_benches.py`` refuses a code change inside a hold and
       a hold longer than the bench's, and compares each deck's codes and
       holds with hydrac.rf; ``make settle``.
   * - S4
     - Faster bias settling needed about 1.3 mW more than the 40 mW supply
       budget allowed.
     - serious
     - The supply budget at typical is 42 mW, the specification's 50 mW
       unchanged, and diode current, decoupling and series resistance were
       weighed together.
     - ``supply_power`` row (tx_quadrants at typical); ``make bias``
       (bias_ac, path isolation at 868 MHz).
   * - S5
     - Holding the ratio figures near 50 dB to 0.05 dB forbade any solver
       setting, and a loose reading passed a 0.3 deg shift.
     - serious
     - A setting is judged on the segment phasors normalised to the deck's
       first segment (0.05 dB and 0.3 deg each), and the movement of
       quad_error_db is recorded.
     - As T2: quad_error_db moved from -38.04 to -37.17 dB.
   * - X1
     - Fast, hot and at 1.62 V the cascode threshold fell to 0.84 V, which
       left -0.001 V of Vds above Vdsat at the 0.85 V trough.
     - serious
     - Cascodes at l = 0.6 um, +0.033 V there and 0.383 V of cascode source
       at slow_cold.
     - Rows ``cascode_margin_low_vdd`` (fast_hot at 1.62 V) and
       ``cascode_source``; ``make crossed``.
   * - X2
     - The supply resonance peaked at 6.47 ohm at fast_hot and 6.73 ohm with
       low passives at -40 C, over the 6.3 ohm of R6, which had been run at
       typical only.
     - serious
     - 10 pF plain and 90 pF behind the damping resistor, the same MIM area.
     - Row ``supply_impedance`` at every corner, -40 C and 85 C.

