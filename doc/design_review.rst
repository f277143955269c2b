HYDRAC design review
====================

The architecture was reviewed before any design work by reviewers who had no
part in it, working concrete cases through it. A second reading of the plan
added C1 and C2. After the first transistor cut, a review of its runs added
T1 to T3, a review of the plan for the corners and layout added S1 to S5, and
the crossed corners added X1 and X2. A review of the built design added D1
to D8, a review of the fourth step's plan P1 to P5, and the same review's
runs and its trial as a new user N1 to N4. The table below gives each failing case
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
   * - D1
     - tx_axes holds (63,0) and (0,63), so the sign-1 NAND gates of both
       multiplexers and the b-side stacks of the second-level gates never
       switch in its eight mismatch samples, and the worst-of-eight image
       rejection covers one quadrant.
     - serious
     - clkgen_quad steps through all four sign states, (1,1) included, and
       a second row runs it over eight fixed-seed samples. The draws were
       printed per device for the nominal run and two seeds: every device of
       the extracted netlist, the 32 of the sign-1 NAND gates among them,
       has its own draw.
     - Row ``clkgen_quadrature_mismatch`` (signoff/clkgen.toml, at most
       2 deg, worst of eight samples at typical).
   * - D2
     - model.agreement_db could not fail on a wrong table, because the path
       gains, phases and T(63) came from the run whose (63,63) was the
       reference, and the range ratio was the design's 0.25.
     - serious
     - The model of architecture section 7.2: complex per-path tables T_I
       and T_Q, each from its own array's static shape and its carrier at
       codes 16, 32, 48 and 63 (array_carrier, array_carrier_q), a drain
       compression C fitted on (63,44) and (63,56) of the model bench's
       own transmitter run (tx_model) that refuses amplitudes more than
       10 % past its data, and R from a low-range hold of the Q array,
       solved through C. No table entry comes from (63,63).
     - Row ``model_agreement`` at every corner; own row
       ``model_agreement_low``; ``tests/test_model.py``.
   * - D3
     - The INL was a closed form of one measured carrier ratio, and the
       phase at each code was dropped.
     - serious
     - The correction between the measured codes is a shape-preserving
       cubic of the complex carrier over the static shape, so the INL comes
       from the measured table with its phase.
     - Row ``inl`` (model_inl) and its planted fault
       ``thermometer_rows``.
   * - D4
     - The cascode margin was judged at a fixed 0.85 V trough that the
       circuit does not make, 0.1 V shallower than fast_hot's real one, and
       the cascode gates at vdd left the cell current at 190 to 217 uA.
     - serious
     - The margin is taken from the transmitter's own transient: the
       lowest Vds - Vdsat of the far I cell's cascode while it conducts at
       least half its peak current in the (63,63) window of tx_quadrants.
       cascode_op takes the deepest trough that those runs made (1.0 V).
       The cascode gates sit on a replica line of the bias (doc/failures.md
       item 22), which holds the cascode sources near 0.4 V and the cell
       current within 3 %, after a first replica was not kept (item 19).
     - Rows ``cascode_margin`` (tx_quadrants, every corner, at least
       0.05 V), ``cascode_margin_low_vdd``, ``cell_current`` and
       ``cell_current_low_vdd``; ``make crossed`` (crossed_tx_margin at
       ff, 85 C, 1.62 V); ``tests/test_cascode.py``.
   * - D5
     - The fixture returned the RF current through an ideal ground, which
       misses about 44 mV at twice the carrier at the axis codes, and the
       enable, range and vbias lines and clk_code carried no load.
     - serious
     - The core's vss returns to the board through two bond wires of 1 nH
       and 0.1 ohm each. The decoder's bridges stay on node 0, the board
       ground. The arrays carry the vbias and vcasc lines as five RC
       sections (650 um at 0.1 ohm/um and 0.2 fF/um), 65 fF on each enable
       line, 130 fF on the range trunk and 32 fF on each branch, and
       clk_code carries 55 fF for the decoder's clock root.
     - Every transmitter row runs on the new fixture.
   * - D6
     - The datasheet lacked what an integrator needs (drain peak above vdd,
       vdd_pa against vdd, clock duty cycle, code timing, idle current).
     - serious
     - Planned with the drawn core (fifth step).
     - Not yet covered.
   * - D7
     - The clock generator's met3 trims were fitted to the block alone.
     - serious
     - Planned with the drawn drivers beside it (fifth step).
     - Not yet covered.
   * - D8
     - Documents contradicted each other or their runs.
     - minor
     - Every figure of README and datasheet comes from the CI run named at
       its table, or from a named design run on the same circuits. The
       supply row covers the transistors, and the decoder's routed power
       is added beside it.
     - Reading.
   * - P1
     - At slow_cold the replica asks for more than vdd, so its feed leaves
       saturation and the cascode source falls toward 0.33 V.
     - serious
     - The line of doc/failures.md item 22 is fed by fourteen mirror
       halves at 1.4 mA into seven cell cascodes, so at 1.62 V and -40 C
       its feed drops 26 mV and the cascode source stays at 0.353 V at a
       1.0 V swing (0.371 V at tt and 1.62 V).
     - Rows ``cascode_source``, ``cascode_source_low_vdd`` and
       ``cell_current``; ``make crossed``.
   * - P2
     - The cell current is capped by the cascode margin at the lowest
       trough, and 250 uA broke the supply budget.
     - serious
     - The cell stays at 200 uA, 4 times iref, because cascode_op leaves
       only 0.032 V of margin at ff, 85 C and 1.62 V. The line and the new
       vbias diode take about 1.8 mW more: 41.32 mW of transistors (39.54 mW
       in the CI run of commit 28db696) and 2.13 mW of decoder at typical
       against the 46 mW budget.
     - Rows ``cascode_margin`` and ``supply_power``; the decoder's power
       from decoder_flow.
   * - P3
     - A compression fitted on one axis carries the axis' rise to (63,63)
       and reads 0.26 to 0.44 dB off.
     - serious
     - Per-path tables from each axis, and C fitted only on two-path
       segments short of full code, with the refusal to extrapolate.
     - Row ``model_agreement``; ``tests/test_model.py`` (a compression a
       straight line gets wrong, and the refusal to extrapolate).
   * - P4
     - The fourth step's additions took CI from 184 to about 225 CPU
       minutes.
     - serious
     - Not met: the CI run of commit 85d8e21 took 236.4 CPU minutes
       (README section 5, signoff/pending ci_run_cost), against 269.7 on
       commit 95eacca. The array decks' idle array became one merged cell
       (doc/failures.md item 21), the cell gating became one enable
       inverter powering two pulse-line inverters, 1,000 fewer kit devices
       in a transmitter deck (item 24), and tx_model_low became the sixth
       segment of tx_model. The (63,0) hold grew to 12 periods with the
       cascode gate line (item 23) and the sign steps of tx_quadrants did
       too with the new gating (item 25).
     - README run-cost table; ``/usr/bin/time -v`` of the CI run.
   * - P5
     - The array's vss return and pulse-line resistance would vanish in a
       capacitance-only extraction.
     - serious
     - Planned with the drawn array (fifth step).
     - Not yet covered.
   * - N1
     - The solver settings were judged against a slightly tighter run, not
       a converged one. Against reltol 1e-3 with device bypass off, the
       sign-off settings moved the segment phasors of tx_quadrants by up to
       0.119 dB and 0.50 deg, and the low-range carrier of tx_modes by
       1.27 deg.
     - serious
     - Device bypass is off in every configuration, which met the rule
       on tx_quadrants (0.030 dB and 0.165 deg) for about 17 % more CPU
       time, and tx_modes (0.003 dB and 0.132 deg). reltol 1e-3 alone also
       met it, for 67 % more.
     - ``make solver``: on the circuits of commit 28db696, within 0.047 dB
       and 0.191 deg (tx_quadrants) and 0.034 dB and 0.106 deg (tx_axes),
       irr_db 1.73 dB lower than the reference; on commit 95eacca within
       0.047 dB and 0.125 deg and 0.021 dB and 0.061 deg, irr_db 1.84 dB
       higher; doc/failures.md item 18.
   * - N2
     - The carrier DFT integrated by trapezoids on the simulator's steps,
       up to 0.18 dB off near 50 dBc of image rejection, and its kernel was
       fixed at 433.92 MHz.
     - minor
     - The phasor integrates the waveform as straight lines between the
       steps exactly, and each segment takes its carrier period from
       clk_code.
     - ``tests/test_rf_carrier.py``.
   * - N3
     - Counter start-up from a supply ramp was never shown; every bench set
       the start state with .ic.
     - serious
     - clkgen_startup ramps vdd with the pin clock running and no .ic.
     - Row ``clkgen_startup`` at the three corners.
   * - N4
     - ``make tx`` printed nothing for ten minutes, there was no ``make
       help``, and ``python3 -m hydrac.rf --help`` answered with an error.
     - minor
     - ``make help``, a line before the run, and ``--help`` on every
       measurement command.
     - ``tests/test_command_help.py``.
