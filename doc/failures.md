# HYDRAC design failures

Each entry gives what failed, its cause and the fix, in the order met.

## 1. Tail current 12 % low at typical and 26 % low at slow_cold

The first bias block mirrored iref through a plain nfet diode, a pfet mirror and a four-unit nfet diode. The unit cell carried 176 uA instead of 200 uA at typical and 148 uA at slow_cold (cascode_op). The tails sit at 0.35 to 0.8 V of drain voltage while every diode sat at its gate voltage, and at 0.35 um the nfet's length modulation moved the current by about 0.3 per volt. The pfet mirror lost a further 6 to 14 % for the same reason.

Fix: the four-unit vbias diode carries a native nfet_03v3_nvt above it, which holds the diode drains near 0.4 V, close to the tails' own drain voltage. The input and times-four mirror take the same native cascode, and the pfet mirror moved to l = 1 um. The cell now carries 201, 185 and 213 uA at typical, slow_cold and fast_hot.

## 2. Transmitter deck at 43 CPU seconds per simulated ns

The first timing run of both arrays, the bias and the balun took 868 s for 20 ns. The deck asked for a 5 ps print step, which ngspice also takes as its largest internal step, and it ran the default Sparse solver on 19,400 equations.

Fix: a 50 ps print step, so that the time step follows the truncation error alone, and KLU through the configuration's spice options. The same circuit then ran at 7 s per ns.

## 3. ngspice killed by the kernel with nine runs in parallel

Nine transmitter runs at once ended with one ngspice killed for lack of memory. Each run holds 2.9 GB, because ngspice copies the kit's binned model cards into every device instance, and nine runs asked for 26 GB of the machine's 24 GB.

Fix: the Makefile passes `-j` to `signoff run` as the smaller of the core count and the free memory over 3.0 GB, seven on this machine with nothing else running.

## 4. Code-edge offsets of 0.625 and 0.875 found no full-code segment

With reset shortened to 5 ns, a code edge 0.625 or 0.875 of a clk_code period ahead of the first capture fell while reset was still asserted. The measurement counts only code changes after reset, so tx_modes had no (63,63) segment and refused every figure.

Fix: `make offsets` captures at the second clk_code edge after reset (t_capture = 19.15 ns, and 14.54 ns since the first capture moved to 5.32 ns in commit 6023177), which leaves every lead after reset.

## 5. trtol option ignored in every transmitter deck

The configuration passed `trtol=10` to ngspice, and the decks ran exactly as without it. With XSPICE 'A' devices in a deck (the d_cosim decoder and its bridges) ngspice forces trtol to 1 and says so in its log, so the option did nothing.

Fix: the option was removed and `set xtrtol=3` goes into the spice init lines, with reltol 3e-3. On tx_quadrants at typical (commit d265ef8) the run took 515 CPU s against 939 s with reltol 2e-3 and no xtrtol. The segment phasors normalised to the first segment moved by at most 0.030 dB and 0.10 deg, and pout_dbm by 0.056 dB (8.584 against 8.640 dBm). quad_error_db moved from -38.04 to -37.17 dB.

## 6. Cascode without margin fast, hot and at 1.62 V

The crossed corners (`make crossed`, commit d265ef8) put the cell at ff, 85 C and 1.62 V, where cascode_op read a cascode Vds - Vdsat of -0.001 V at the 0.85 V drain trough. The cascode gate sits at vdd and vdd_pa tracks vdd, so the margin is about the cascode threshold less the swing at any supply, and the threshold is lowest fast, hot and with the least source and body bias.

Fix: the cascodes went from l = 0.5 um to l = 0.6 um at the same width. cascode_op then reads +0.033 V there, +0.099 V at fast_hot and a cascode source of 0.383 V at slow_cold. The case stays as the project's row cascode_margin_low_vdd, with cascode_source beside it.

## 7. Supply resonance peak over 6.3 ohm with low passives

supply_ac had been run at typical only (5.91 ohm). The crossed corners read 6.47 ohm at fast_hot and 6.73 ohm with ss transistors and low passives at -40 C, because the MIM capacitance and the damping resistor are both low there. More plain capacitance raises the peak, and the resistor alone cannot hold 6.3 ohm over its own spread.

Fix: 10 pF plain and 90 pF behind the 4 ohm resistor in place of 20 pF and 80 pF, the same MIM area. The peak is now 4.95 to 5.63 ohm over the three corners at -40 C and 85 C, and the project's row supply_impedance holds it at every corner and both temperatures.

## 8. Carrier drift of 0.16 dB across a run

A per-period DFT of tx_quadrants showed the full-code carrier peaking in the 5th period after turn-on and falling by 0.16 dB over the next 83 ns. The main vbias node recovered from the common charge step of all tails through the 1/gm of a four-unit diode (about 466 ohm) and 50 pF, a time constant near 28 ns, and the per-path filters pass a common step. The settling refusal compares the two halves of one window and could not see it.

Fix: a main diode of 28 units at 1.4 mA, path resistors of 104 ohm and 30 pF on the main node, which bring the recovery to about 6 ns (make bias, commit 1b79ee0). Three settings were run at the three corners: 24 units with 20 pF on the main node missed by 0.003 dB at slow_cold, 28 units with 75 ohm met the budget but rippled 3 mV on the main node, and the last met it with 2.2 mV. `make settle` (commit 1b79ee0) now holds every 12-period window within 0.022 dB and 0.06 deg.

## 9. Clock generator layout, quadrature error up to 3.3 deg

The first floorplans read 2.8 deg and then 1.86 deg of quadrature error at slow_cold on the extracted netlist. Repeated slices had different track assignments, the multiplexer outputs ran 50 um to a separate AND row, full-span phase tracks loaded the phases unequally, and the script had named some multiplexer nets differently from the schematic, so they missed their fixed tracks (3.3 deg).

Fix: every slice and multiplexer group routes alike, each AND gate sits between its two multiplexer groups with the second quadrant mirrored, the script uses the schematic's names, and short met3 trims on the phase and multiplexer nets, fitted against the bench at the three corners, even out the coupling of the block's edges. clkgen_quadrature reads 0.14 to 0.16 deg.

## 10. Extracted counter divided only up to 1.85 GHz at slow_cold

The schematic divided at 2.6 GHz, but the drawn counter failed above 1.85 GHz at slow_cold against the 2.26 GHz budget. Each flip-flop took its data from the phase net, so the 23 fF phase routes sat inside the counter loop. With them taken out, the flip-flop itself was the limit, because its precharged node reached only about 1.25 V in the short clock-low time behind clock edges of 114 ps.

Fix: each flip-flop takes its data straight from the one before it, with a drive inverter to its phase route, the clock buffer is sized at a fanout of four, and the TSPC precharge pfet went from 1.0 to 2.0 um. A frequency sweep of the extracted clock generator (the files of commit 1c94167) found the extracted counter dividing up to 2.31 GHz at slow_cold, and the row clkgen_divider_margin holds 2.26 GHz.

## 11. Output power 0.6 to 1.0 dB lower with the drawn clock generator

With the extracted clock generator in every deck, pout_dbm read 7.97, 6.70 and 8.80 dBm at typical, slow_cold and fast_hot (CI run of commit e190970) against 8.68, 7.73 and 9.38 dBm with the schematic of the first cut. At slow_cold it misses the 6.8 dBm budget, though it meets the specification's 6 dBm. The bias, the cascode length and the clock generator all changed between the two runs, and the cause was not isolated by a run. The likely one is pulse width: the drawn LO pulses at the crossed corners are 496 to 553 ps wide against a quarter period of 576 ps, because the AND gates were balanced for the schematic's edges, and a pulse of that width carries 0.3 to 1.1 dB less fundamental.

Attempt, not kept: clkgen_tb at the three corners read the pulses at the far end of each line as 496 to 553 ps wide, so the first stage of the pulse-line driver was skewed to a fast fall (28 um pfet and 28 um nfet in place of 42 and 14 um, the same gate width and so the same load on the drawn clock generator). The pulses became 565 to 599 ps wide with the quadrature error unchanged, and tx_quadrants read 8.46, 7.52 and 9.21 dBm at typical, slow_cold and fast_hot in the sign-off run of commit ed22491, which closes the 6.8 dBm budget. In the same run tx_modes refused its low-range segment at slow_cold, whose phase moved 0.332 deg across the window against the 0.3 deg of the settling rule (item 16), so the driver was put back and the miss stays in signoff/pending.

## 12. Model benches too slow for the run-cost budget

The first array_carrier deck held codes 0, 16, 32, 48 and 63 in full range and 63 in low range for 12 carrier periods each, with the Q array idle on the same drains. It took 500 CPU s at typical (signoff sim, /usr/bin/time -v), because the two arrays hold 3,000 transistors and cost about 3 s a simulated ns, as a transmitter deck does. The thermometer fault reruns model_inl at every corner, and the model bench builds the same tables at every corner, so that deck would have run nine times in CI, about 75 CPU minutes.

A deck without the idle Q array ran in 164 CPU s, but it read the carrier correction of code 16 as -0.447 dB against -0.332 dB and the carrier phase at code 63 as 105.0 deg against 88.7 deg (array_carrier at typical, codes 16 to 63 held 8 periods, both decks run on the same circuits). The Q array's drain capacitance is part of the balun's tuning, so it stays.

Fix: code 32 and then 63 in full range, each held 8 periods, and a carrier correction that is a straight line in code. In that five-code run the holds after the first were within 0.03 dB of their settled carrier by their 4th period, and the first, from the operating point, within 0.04 dB. A low-range hold (8 periods, 58 CPU s a run) and a zero-code hold are left out. The array alone reads a leakage of -121 dBc where the whole transmitter reads -68 dBc, and the model bench's transmitter run has no (0,0) segment, which would cost 7.5 CPU minutes over the three corners. The model therefore takes the design's range ratio of one in four and no leakage, and tx_modes measures both on the transistors.

## 13. Transmitter run of the model bench without its decoder

The first model bench wrote its transmitter deck with the fixture's includes left as includes, so the $ROOT in the decoder's d_cosim line was never filled in. Icarus could not open the image, ngspice printed a warning and ran on with the decoder's outputs stuck at zero, and every segment read a carrier of about 0.3 mV. Only the settling refusal stopped the run.

Fix: the command writes every project include in place with $ROOT filled in, and treats "Unable to open input file", a co-simulator port mismatch and any ngspice error line as a failed run (tests/test_model.py).

## 14. balun_ac linearised a conducting core

balun_ac moved from 199.1 - j2.7 ohm to 177.1 - j39.4 ohm when neither the balun nor the cells changed. An operating-point run of a copy of the deck with its nodes printed, whose AC analysis gives the same Zin to four digits, shows why: with the pin clock stopped, the operating point is found only by gmin stepping, and the solution has the enable buffers at 0.83 V with their inputs at 0 V, the pulse lines at 1.03 V, and 458 mA flowing from vdd_pa into the drains. The AC analysis therefore linearised a core that conducts, and its figure depended on where gmin stepping landed. Setting the counter's start state with .nodeset did not change the solution.

Fix: balun_zin replaces it. The core runs at code (0,0) out of reset with its clock, as in operation, and a 2 mA test current at the carrier is driven across the drains for 16 periods. The last four give Zin = 200.5 - j5.2 ohm and a loss of 0.67 dB at typical (make balun at typical, on the circuits of commit d917004).

## 15. Last window past the end of the run at slow_cold

To save run time, the transmitter decks were cut to stop 0.2 ns after the last window instead of 1 ns. At slow_cold the clock generator is slower, so the last capture came 0.42 ns after the nominal t_capture + 3 t_segment, and tx_quadrants refused the run: the waveform ended at 116.139 ns, before the window closed at 116.347 ns (a sign-off run of the change, stopped when it was seen).

Fix: the decks stop 1 ns after the nominal end of the last window again, which covers the slow corner's later captures.

## 16. Low-range segment of tx_modes at the edge of the settling rule

After the step from full to low range, the low-range carrier still turns by 0.294 deg at slow_cold and -0.284 deg at typical between the halves of its window (CI run of commit d917004), against the 0.3 deg at which the measurement refuses a segment. The skewed pulse-line driver of item 11, with the first capture moved two carrier periods earlier, took it to 0.332 deg at slow_cold (sign-off run of commit ed22491). tx_modes refused the segment there, so that run could not pass, and it was stopped. The range step moves the vbias nodes, and their slow part is the one that signoff/pending lists under settle_8_periods and vbias_ripple.

Not mended: both changes were put back, so the transmitter decks and circuits are those of commit d917004, whose run passed. A longer low-range hold, or a bias that settles faster after a range step, is needed before any change that moves the carrier's settling.

Later: the first capture came back alone at 5.32 ns, with the balanced driver, when the holds were set step by step from make settle (commit 6023177). The low-range segment then turns by 0.076, 0.099 and 0.114 deg at typical, slow_cold and fast_hot (CI run of commit 6023177), against 0.294 deg at slow_cold with the later capture. The earlier capture alone therefore does not bring the segment near the rule. The skewed driver was not run without it, and stays out until the range step settles faster.

## 17. Whole CI at 224 CPU minutes against 200

With the model benches and the decoder flow added, `.ci/run` took 223.9 CPU minutes (fresh clone of commit 871b223, /usr/bin/time -v). Every transmitter deck held every code for 12 carrier periods, because the former make settle ran only the turn-on and a sign step, and the turn-on needs 12. The transmitter decks ran 1,656 simulated ns over their 20 runs, and reset lasted 5 ns, with the first capture at 9.93 ns.

Fix: make settle now holds every code step of the benches for 16 periods at the three corners. The sign steps, the axis codes and the turn-off settle within 0.033 dB and 0.18 deg in an 8-period window, so they take 8-period holds. The turn-on to full code, the range step and (0,63) to (63,63) keep 12. Reset is 0.3 ns and the counter starts so that the first capture comes at 5.32 ns. The transmitter decks now run 1,196 ns, and the whole run took 184.1 CPU minutes (CI run of commit 6023177).

## 18. Device bypass moved the carrier against a converged run

The solver settings had been judged against reltol 2e-3, not against a converged run. On the circuits of commit bdef324 at typical, tx_quadrants with the sign-off settings (bypass on, reltol 3e-3, xtrtol 3) and with a converged reference (bypass off, reltol 1e-3, xtrtol 1) moved the segment phasors, normalised to the first segment, by up to -0.119 dB and -0.495 deg, against the rule's 0.05 dB and 0.3 deg. pout_dbm moved by 0.093 dB (7.126 against 7.219 dBm) and quad_error_db from -34.58 to -36.36 dB. The absolute phasors drifted apart along the run, from -0.09 dB and -1.8 deg at the first segment to -0.21 dB and -2.3 deg at the last. In tx_modes the low-range carrier turned by -1.27 deg and leakage_dbc read -60.8 against -73.1 dBc. tx_axes met the rule (0.013 dB and 0.017 deg), while irr_db moved from 43.28 to 44.32 dBc.

One setting at a time was then put back to the reference's on tx_quadrants (signoff/design/solver.toml with -D). With bypass off the phasors stayed within 0.030 dB and 0.165 deg of the reference for 777 CPU s, against 664 s with the sign-off settings and 1,809 s for the reference. reltol 1e-3 alone met the rule too (0.020 dB and 0.069 deg) for 1,112 s, and xtrtol 1 alone did not (0.134 dB and 0.403 deg, 1,068 s). With bypass off, tx_modes' low-range carrier stayed within 0.003 dB and 0.132 deg of the reference (716 CPU s against 698).

Fix: device bypass is off in every configuration (reltol 3e-3 and xtrtol 3 are kept), and `make solver` compares tx_quadrants and tx_axes with the reference. On the circuits of commit 28db696 the sign-off settings keep the phasors within 0.047 dB and 0.191 deg (tx_quadrants) and 0.034 dB and 0.106 deg (tx_axes) of the reference, and pout_dbm within 0.001 dB, while irr_db reads 46.01 against 47.74 dBc.

## 19. Cascode gates from a replica: ripple and slow settling

A replica bias for the cascode gates was built to the plan: a cell cascode at the cell's current density (100 uA in 29 um against 220 uA in 64 um) on 4.4 kohm of res_high_po, fed by a pfet copy, drove the vcasc line through about 2 kohm into 100 pF of MIM. The main diode became seven cell tails under a scaled cascode and switch, so that its drain followed the tails within 15 mV. The cell carried 220 uA within -2.65 to +1.47 % at every corner and crossing, the cascode source sat at 0.366 V at slow_cold and the margin at the trough of the transmitter's own run was 0.31 to 0.52 V. tx_quadrants gave 8.49, 7.87 and 8.70 dBm at typical, slow_cold and fast_hot and 7.49 dBm at slow_cold with iref at 47.5 uA, and 42.9 mW at typical.

The line rippled by 70 to 107 mV peak to peak at four times the carrier, against 10 mV, because the cascodes hand their channel charge over at every pulse edge, and about ten times the capacitance would be needed. The replica's node is a few kohm, so the line settles in hundreds of ns. When a code step changes how many cascodes conduct, their gate charge moves the line, and the carrier drifts across the segment: tx_axes at typical turned by -0.275 deg within the (63,0) window against the 0.3 deg rule, tx_axes refused (0,63) at +0.055 dB before the supply fix of item 20, and tx_quadrants at ff, 85 C and 1.62 V refused (-63,63) at +0.058 dB. array_codes at typical refused code 62 at -0.030 LSB. With the cell and bias of commit f004483, whose cascode gates are on vdd, the same fixture and decoupling let tx_axes turn by at most 0.018 deg within its windows.

Not kept: the cascode gates are on vdd again, with the cell and bias of commit f004483. A replica needs a line of low impedance at DC and at the code rate, which a diode fed from the mirror does not give. The design and its runs are recorded here and in signoff/pending.

## 20. Supply loop with the ground bond wires

Once the fixture returned vss through two 1 nH bond wires, the supply loop held 1.5 nH instead of the 1 nH of the vdd wire, and its resonance with the decoupling fell near the carrier. supply_ac with the vss wires peaked at 7.48 ohm fast and cold (6.44 ohm at typical), against the 6.3 ohm of the row, and the carrier of tx_axes at typical drifted by -0.041 dB within the window of its first segment.

Fix: the damped part of the decoupling grew from 90 pF to 130 pF behind the same 4 ohm, and supply_ac takes the vss wires. The peak is 4.84 to 5.55 ohm at the three corners and both ends of temperature, and tx_axes' windows drift by at most 0.012 dB and 0.018 deg at typical.

## 21. Thermometer fault refused by the settling rule at code 16

The planted thermometer fault on the INL row reruns model_inl at every corner. In the CI run of commit 28db696 it gave no value at slow_cold, because array_carrier's first hold (code 16) moved by +0.416 deg from the first to the last two periods of its window against the 0.3 deg of the settling rule, so the fault was not counted as caught and the faults check failed. The fault does not touch the cells of code 16, and the clean run at the same corner read -0.28 deg on the same hold. Period by period, the carrier of code 16 jumped by 0.2 to 0.4 deg between single periods after its settling tail had ended, in both runs. That is about 1 mV of solver noise on the 0.13 V carrier of code 16. The idle path of the array decks was a whole second array, about 1,450 static transistors, which with device bypass off took half of each deck's CPU time.

Fix: the idle path is one cell 63 times as wide, finger for finger, with only the devices on the drain side (idle_array in benches/array_fixture.spice, compared with the cell by tests/test_array_fixture.py). At slow_cold array_carrier takes 162 CPU s against 443 s and model_inl 251 CPU s against 535 s, and code 16 settles within 0.01 deg in its window. The clean model_inl reads 0.991 LSB and the planted fault 7.70 LSB there. Against the whole idle array, the merged one moves the I table by at most 0.024 dB and 0.35 deg at typical, both at the sign-off settings. reltol 1e-3 moves the same entries by up to 0.10 dB and 0.6 deg at slow_cold.

## 22. Cascode gate line: ripple and output power

The cascode gates now sit on a vcasc line in hydrac_bias. Seven diode-connected cell cascodes at the cell's 200 uA each (1.4 mA from fourteen mirror halves) stand on an lvt shunt whose gate is lifted 0.13 V above its drain, so the line is 130 to 150 ohm at DC and at the code rate into 20 pF of MIM (about 49 ohm at slow_cold). At 1.62 V and -40 C the feed leaves saturation and holds the line 26 mV below vdd, which leaves the cascode source at 0.353 V. The main vbias diode became seven cell tails under range switch, switch and cascode, so that its tail drains follow the cells' within about 10 mV, and its cascode gates take vcasc through a 100 ns low-pass. cascode_op meets every row at the three corners, the four crossings and at 1.62 V: the cell current is within -2.52 and +2.57 % of 4 iref and the cascode source at least 0.349 V (0.353 V at slow_cold). A native source follower was tried on paper first and dropped, because its gate-source voltage at 1 mA (about +0.18 V) would have left the cascode source near 0.15 V at slow_cold.

Two figures are worse than with the gates on vdd. The line still ripples by 44 to 99 mV peak to peak at the bias and 94 to 125 mV at the far cell, against the 10 mV budget, about what the vdd gate showed (95 to 117 mV), because the cascodes move their channel charge at every pulse edge and a larger capacitor slows each code step. With 30 pF, (-63,-63) of tx_quadrants at slow_cold turned by 0.30 deg within its window. The output power fell by 0.26 dB at typical and 0.72 dB at fast_hot (7.73 against 7.99 dBm and 7.99 against 8.72 dBm), because the cell no longer carries more than its design current at fast_hot and the tails' drain voltage is lower. The ripple needs MIM spread along the vcasc strap close to the cells rather than at the bias. More power at the worst corner needs the cell at about 220 uA, and that needs more cascode margin at ff, 85 C and 1.62 V than the 0.032 V left in cascode_op.

## 23. Turn-on to (63,0) unsettled at slow_cold with the cascode gate line

With the line of item 22, tx_axes at slow_cold (signoff sim on commit 98c8bb1, the per-period figures below read from its waveform) refused (63,0): its carrier moved by -0.073 dB from the first to the last two periods of its 8-period window, against 0.05 dB. The far I cell's current rose to 51.4 uA (per period average) two periods after the turn-on and fell to 50.1 uA by the end of the hold, while vcasc had settled within 1 mV. The main vbias node took a kick of +4.1 mV from the 63 tails and recovered with about 1.5 carrier periods, and vbias_i lagged it through the path filter. With the gates on vdd (commit b5a76aa) the same run kicked vbias by +2.0 mV, recovered within one period, and the window moved by about 0.015 dB. The new main diode's tails sit at the cells' drain voltage, which at slow_cold leaves them little headroom. Taking the diode's cascode gates straight from vcasc read -0.066 dB, halving the path resistors -0.060 dB and halving the main capacitor -0.066 dB, so none of them was kept.

Fix: the turn-on to (63,0) holds 12 periods in tx_axes, tx_model and tx_superposition, as the turn-on to full code already does. This costs about 9 simulated ns on each of those runs.

## 24. Whole CI at 269.7 CPU minutes: the cell gating

The CI run of commit 95eacca took 269.7 CPU minutes against 200. With device bypass off every transistor is evaluated at every Newton iteration, and a transmitter deck held 3,374 kit devices, of which each cell's NAND2 and inverter on both sides (12) and its enable buffer (4) made 2,016. On a 15 ns cut of tx_axes at typical, run three at once, the deck took 24.1 ms of wall clock a Newton iteration (ngspice's analysis time over its iterations), 22.0 ms with eight gating transistors a cell and 17.2 ms with four.

Fix: each cell's gating is one inverter on an inverted enable, which is the supply of two inverters on inverted pulse lines that drive the switch gates (six transistors). The array's enable buffers became inverters and the pulse-line drivers gained a third stage, so a transmitter deck holds 2,374 kit devices. tx_model_low became the sixth segment of tx_model. At typical a Newton iteration now takes 18.2 ms in tx_axes and 22.1 ms in tx_quadrants against 26.1 and 25.1 ms of wall clock (CI runs of commits 85d8e21 and 95eacca, four runs at once), and the whole CI took 236.4 CPU minutes against 269.7, still over the 200 of the plan (README section 5).

## 25. Switch-gate pulse narrower at slow_cold, and the sign steps

The first sizing of the new gating (ven pfet 6 um, drivers 2.5 um pfet and 0.75 um nfet) lost 0.48 dB of output power at slow_cold and 0.15 dB at typical (6.54 and 7.58 dBm in a signoff run of that sizing, not committed, against 7.02 and 7.73 dBm in the CI run of commit 95eacca). With the switch gates saved on a 16 ns cut of tx_quadrants at slow_cold, the gate stood above 0.81 V for 21.1 % of the period against 22.7 % with the NAND2 gating, because the rise through two pfets in series was slower than the fall. The drivers are now 3 um pfet and 0.42 um nfet under an 8 um ven pfet, which gave 22.9 % at slow_cold and 24.0 % at typical on the same cuts (run without the drivers' junction areas).

With those sizes the first sign step of tx_quadrants at slow_cold, (-63,63) after the turn-on, moved by +0.053 dB across its 8-period window (CI run of commit f101a49), against the 0.05 dB of the settling rule. 0.5 and 0.6 um nfets under 3.5 um pfets read +0.052 and +0.058 dB (tx_quadrants at slow_cold, signoff sim on variants of that commit). With (-63,63) held 12 periods, (-63,-63) then turned by -0.317 deg at slow_cold with iref at 47.5 uA, against 0.3 deg (make crossed_tx_power on the circuits of commit f101a49 with that hold). tx_settle_quadrants at slow_cold (signoff sim on commit f101a49) put the two sign steps -0.032 and -0.069 dB from their settled carrier after 8 periods.

Fix: tx_quadrants holds every sign step 12 periods, as the turn-on. This adds 18.4 simulated ns to each of its runs.

Not mended: carrier leakage at (0,0) rose from -73.0, -71.7 and -73.7 dBc to about -64 dBc at the three corners (tx_modes, CI runs of commits 95eacca and f101a49), 24 dB inside the -40 dBc of the specification. A disabled cell's switch gates float low while its pulse is low, and the pulse line's edges reach them through the drivers' overlap capacitance. A pull-down on each switch gate from en_b would hold them, for two more transistors a cell.

## 26. vbias ripple against the 2 mV budget

The ripple of the per-path vbias nodes had not been measured since the main diode became seven cell tails. tx_run now saves vbias_i, the far end of the I array's vbias strap and the core vss. The deck's node 0 is not the cells' ground: vss bounces by about 100 mV peak to peak on its two bond wires at full code, so the bias lines are read against vss. At typical, in the (63,63) window of tx_quadrants (signoff sim on commit f101a49 with these saves), vbias_i rippled by 12.0 mV and the far end of its strap by 43.2 mV. Three changes were tried, none kept:

| Change | vbias_i (mV) | far end (mV) | pout_dbm |
|---|---|---|---|
| none | 12.0 | 43.2 | 7.84 |
| path capacitors 60 pF in place of 20 pF | 4.6 | 45.1 | 7.60 |
| 5 pF of MIM at each of the strap's five sections | 5.8 | 10.7 | 7.57 |
| both | 3.2 | 12.5 | 7.52 |

The far cells' tails kick the strap at every pulse edge, so the ripple there is set by the strap and the capacitance along it, and a capacitor at the bias only lowers the bias end. Each change also lowered the output power by 0.24 to 0.32 dB, which was not traced further. The budget needs MIM along the strap at the cells and a lower strap resistance, which belongs with the drawn array.
