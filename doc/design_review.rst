HYDRAC design review
====================

The architecture was reviewed before any design work by reviewers who had no
part in it, working concrete cases through it. A second reading of the plan
added C1 and C2. The table below gives each failing case that held for the
plan, its severity, the fix (or the reason for none) and the test or run that
covers it.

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
       balun`` (balun_ac), ``tx_quadrants`` at every corner.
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
     - ``tx_axes`` prints superposition_db; ``model_agreement`` once the
       model exists (listed in signoff/pending).
   * - R5
     - A deck with a synthesized decoder had about 8,100 transistors and CI
       would have run about 85 minutes.
     - serious
     - The decoder runs as RTL through d_cosim with kit buffers to the
       cells, the model's I-axis table uses five codes, faults aim at short
       benches.
     - README budget table: CPU seconds per simulated ns of tx_quadrants
       and the wall time of a whole sign-off run.
   * - R6
     - Half the vdd decoupling behind the best resistor still peaked at
       10 ohm with the 1 nH bond wire.
     - minor
     - 80 pF of the 100 pF behind 4 ohm of kit poly resistor.
     - ``make supply`` (supply_ac, peak at most 6.3 ohm).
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
       will take its amplitude table from this per-code run.
     - ``array_codes`` at every corner; planted fault
       ``tests/faults/thermometer_rows.patch``.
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
