# HYDRAC

HYDRAC is a 2 x 7-bit Cartesian I/Q RF-DAC for 433.92 MHz on SKY130 (sky130A). It is the transmit IP of an industrial wireless sensor chip and delivers at least +6 dBm into 50 ohm through an off-chip balun, with no mixer and no analog baseband. Two arrays of 63 unary current cells, one for I and one for Q, pull on a shared pair of drains. Each cell conducts only inside its own quarter of the carrier period, so the I and Q currents add as orthogonal vectors and the output is Re{(I + jQ) exp(j w t)}.

## 1 Design

```
                  +-------------------------------------------------------+
 clk4x ---------->| hydrac_clkgen: TSPC Johnson /4, sign muxes, 25 % ANDs  |--- clk_code
 1735.68 MHz      +---+-----------+-----------+-----------+---------------+
                      | lo_ip     | lo_in     | lo_qp     | lo_qn
                  hydrac_lodrv x4 (three inverters, inverted 650 um lines)
                      |           |           |           |
 code_i[6:0] -->+---------+   +---v-----------v---+   +---v-----------v---+
 code_q[6:0] -->| decoder |==>| hydrac_array I    |   | hydrac_array Q    |
 range_full --->| (RTL)   |==>| 63 x hydrac_cell  |   | 63 x hydrac_cell  |
 rst_n -------->+---------+   +----+---------+----+   +----+---------+----+
                                   |         |             |         |
 iref --> hydrac_bias --vbias_i----+         +--- out_p ---+         |
                        vbias_q--------------------------- out_n ----+
                                             |             |
                                        balun (off chip, 200 ohm diff) --> 50 ohm
```

The clock generator divides the pin clock by four in a TSPC Johnson counter whose four phases come from rising edges of the one clock. Each flip-flop takes its data straight from the one before it, and each output reaches its phase route through a small drive inverter and the phase inverter, so the long phase routes stay out of the counter loop. A NAND multiplexer on each path swaps its phase pairs under the path's sign bit, and NAND-plus-inverter gates form the four 25 % pulses. A pulse rises on one counter stage and falls on the other. The clock generator is drawn (`layout/hydrac_clkgen.py`), and every transmitter bench simulates its extracted netlist.

Each unit cell holds a tail of four 50 uA fingers mirrored from iref, two data-gated nfet_01v8 switches (lo AND en) and two nfet_g5v0d10v5 cascodes whose gates sit on the vcasc line. The pulse lines and the enables arrive inverted: one inverter on the cell's enable is its gating supply, and each switch gate is an inverter on its pulse line powered from that supply, so the gating takes six transistors. Fingers 1 to 3 are one three-finger device behind one range switch, so the low range keeps one finger in four (-12.04 dB). The bias mirrors iref into a main diode of seven cell tails at 1.4 mA, each under its own range switch, switch and cascode, so that the diode's tail drains sit where the cells' do and the cell current follows iref within 3 % at every corner. Its low 1/gm lets the common charge step of a code change recover in about 6 ns. The vcasc line comes from seven diode-connected cell cascodes at the cell's current, 1.4 mA in all, standing on an lvt shunt that holds their sources near 0.44 V, so the cells' cascode sources sit there too. The line is 130 to 150 ohm into 20 pF of MIM, low enough for a code step to settle within the holds, and at 1.62 V and -40 C it rests 26 mV below vdd. Each path then takes its bias through its own 104 ohm kit resistor and 20 pF MIM capacitor, and reaches its tails along a vbias strap of about 8 ohm. The thermometer decoder (`rtl/hydrac_decoder.sv`) registers the codes on clk_code, the carrier divided by four. In the transmitter benches it runs as RTL in Icarus through ngspice's d_cosim, and each of its outputs reaches its cell through a sky130_fd_sc_hd inverter at the array's edge. The decoder is signed off by its own self-checking testbench and by the kit's stock OpenROAD flow on sky130_fd_sc_hd at the slow and fast corners, which also reports its power at the typical Liberty view.

The core's vdd comes through one 1 nH bond wire and its vss returns through two, and 10 pF of plain MIM and 130 pF behind 4 ohm of kit resistor hold the supply loop's resonance to a peak near 5.5 ohm. A first replica bias, fed from a few kohm, settled too slowly for the code steps and was not kept (doc/failures.md, item 19); the vcasc line of item 22 replaced it.

The real-number model (`model/hydrac_model.sv`) gives the carrier phasor against code as P = L + C(|P_lin|) P_lin, with P_lin = R (s_I A_I T_I(|I|) exp(j theta) + s_Q A_Q T_Q(|Q|) exp(j (theta + 90 deg + phi))). T_I and T_Q are complex tables of each path, each from the static current of its own array at every code and the array's carrier at codes 16, 32, 48 and 63, with the complex correction between those codes interpolated by a shape-preserving cubic. C is the drain compression of the shared drains against the linear amplitude, fitted on (63,44) and (63,56) of the model bench's own transmitter run, and it refuses any amplitude more than 10 % past the largest it was fitted on. R is solved through C from a low-range hold of the Q array, and A_I, A_Q, theta and phi come from the transmitter's axis codes. No table entry comes from (63,63), which the model then predicts. L is zero, because a -63.5 dBc leak moves full code by at most 0.006 dB. Each model bench simulates its block runs itself at its corner (`hydrac/model.py`, with the deck runner in `hydrac/spice.py` and the records in `hydrac/records.py`). The datasheet is `doc/datasheet.rst`.

The blocks and their files are listed below.

| Block | File | Contents |
|---|---|---|
| hydrac_clkgen | circuits/clkgen/hydrac_clkgen.spice, layout/hydrac_clkgen.py | clock buffer, TSPC counter, sign muxes, 25 % gates, clk_code divider; layout script |
| hydrac_lodrv | circuits/hydrac_lodrv.spice | pulse-line driver, one per line, inverting |
| hydrac_bias | circuits/hydrac_bias.spice | iref mirror, main vbias diode, per-path vbias filters |
| hydrac_cell | circuits/hydrac_cell.spice | tail, range finger, gated switches, cascodes |
| hydrac_array | circuits/hydrac_array.spice | 63 cells, enable inverters and range buffers, pulse lines and vbias strap, wire loads |
| hydrac_top | circuits/hydrac_top.spice | all blocks, drain lines, pads, supply decoupling |
| decoder | rtl/hydrac_decoder.sv, circuits/hydrac_decoder_cosim.spice, rtl/hydrac_decoder_tb.sv, flow/ | decoder RTL, its d_cosim wrapper, its testbench and its stock-flow script |
| model | model/hydrac_model.sv, model/hydrac_model_sweep.sv, hydrac/model.py, hydrac/spice.py, hydrac/records.py | real-number model, its code sweep, the model benches that build its tables, their deck runner and the model's records |
| balun | benches/balun.spice | lumped balun fixture, windings of Q 10, both sides tuned |
| measurement | hydrac/ | coherent carrier DFT, the RF figures, the cascode margin, harmonics, the settling record and the solver comparison, in Python |

The clock generator layout measures 55.9 um by 46.4 um. Its four flip-flop slices sit in one row in shift order, the I and Q multiplexers each fill a row with the second quadrant mirrored, and every phase route (111.3 um), AND input and pulse output is drawn to equal length. Short met3 trims, fitted against the extracted quadrature error, even out the coupling that the rows' surroundings leave.

![hydrac_clkgen layout](doc/hydrac_clkgen_layout.png)

## 2 Ports

The ports of hydrac_top are listed below. Codes are sign-magnitude, bit 6 is the sign (1 is negative), and negative zero is zero.

| Port | Direction | Level | Description |
|---|---|---|---|
| clk4x | input | 0 to vdd | 1735.68 MHz clock, four times the carrier |
| rst_n | input | 0 to vdd | decoder reset, active low, clears all cells and sets full range |
| code_i[6:0], code_q[6:0] | input | 0 to vdd | I and Q codes, sampled on clk_code |
| range_full | input | 0 to vdd | 1 is full range, 0 is low range, sampled on clk_code |
| clk_code | output | 0 to vdd | 108.48 MHz code clock |
| iref | input | about 0.8 V | 50 uA plus or minus 5 % from the chip's bias block |
| out_p, out_n | inout | vdd_pa plus or minus 1.0 V | drains, to the balun primary |
| vdd, vss | supply | 1.62 to 1.98 V | core supply and ground |

## 3 Results

The figures below were printed by `signoff run` in the `.ci/run` of a fresh clone of commit 85d8e21 on this machine. The clock generator is simulated from its extracted layout (capacitance only), every other block is the schematic with estimated wire loads, and the decoder runs as RTL. Model figures come from the real-number model, whose tables each model bench builds from its own block runs at the same corner. The decoder's routing, slack and power come from its routed layout.

| Row | Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| pout_full | tx_quadrants.pout_dbm | at least 6 dBm | 7.84 | 6.94 | 8.14 |
| supply_power | tx_quadrants.supply_mw, transistors only | at most 50 mW at typical | 42.46 | 32.58 | 50.35 |
| function_typical, function | tx_quadrants.quad_error_db | at most -20 dB | -37.0 | -33.1 | -40.3 |
| drain_efficiency (stretch) | tx_quadrants.drain_eff_pct | at least 30 % at typical | 23.8, missed | 24.1 | 22.3 |
| cascode_margin (own row) | tx_quadrants.casc_margin_v | at least 0.05 V | 0.306 | 0.278 | 0.484 |
| (information) | tx_quadrants.casc_trough_v, lowest drain voltage |  | 0.863 | 0.795 | 1.043 |
| (information) | tx_quadrants.vcasc_ripple_mv and casc_gate_ripple_mv, at the bias and at the far cell, against node 0 |  | 95.6, 132.1 | 93.4, 119.2 | 68.2, 131.1 |
| (information) | tx_quadrants.vcasc_core_ripple_mv and casc_gate_core_ripple_mv, the same against vss |  | 18.9, 101.5 | 18.0, 72.8 | 21.6, 112.6 |
| (information) | tx_quadrants.vbias_ripple_mv and vbias_far_ripple_mv, at the bias and at the strap's far end, against vss |  | 12.0, 43.2 | 9.1, 32.9 | 14.5, 50.1 |
| (information) | tx_quadrants.vss_bounce_mv, the core ground against node 0 |  | 99.7 | 105.4 | 73.6 |
| low_range_drop | tx_modes.low_drop_db | 10.5 to 13.5 dB | 12.45 | 12.29 | 12.46 |
| carrier_leakage | tx_modes.leakage_dbc | at most -40 dBc | -64.7 | -63.5 | -64.2 |
| image_rejection | tx_axes.irr_db at (63,0) and (0,63) | at least 30 dBc | 45.9 | 40.6 | 53.6 |
| (information) | tx_axes.gain_imbalance_db |  | 0.075 | 0.136 | 0.036 |
| (information) | tx_axes.phase_imbalance_deg |  | 0.30 | 0.59 | 0.05 |
| image_rejection_mismatch | tx_axes.irr_db at (63,0) and (0,63), worst of 8 samples | at least 26 dBc | 39.0 (8 samples from 39.0 to 54.5) | | |
| image_rejection_mismatch_stretch | same, stretch | at least 40 dBc | 39.0, missed | | |
| inl | model_inl.inl_lsb (model) | at most 2 LSB | 0.859 | 0.863 | 0.759 |
| (information) | model_inl.dnl_lsb (model) |  | 0.060 | 0.093 | 0.061 |
| (information) | model_inl.top_gain_db (I carrier per code at 63 over 16) |  | 0.34 | 0.34 | 0.29 |
| model_agreement | model.agreement_db (model against the transistors at (63,63)) | at most 0.5 dB | 0.025 | 0.008 | 0.015 |
| (information) | model.model_dbm and model.transistor_dbm | | 7.79, 7.82 | 6.99, 6.99 | 8.14, 8.13 |
| model_agreement_low (own row) | model.low_agreement_db, (63,63) in low range | at most 0.5 dB | 0.160 | 0.050 | 0.217 |
| (information) | model.compression_db, C at (63,63) |  | -0.193 | -0.039 | -0.127 |
| (information) | model.range_ratio_db, R |  | -12.41 | -12.32 | -12.35 |
| decoder_bench | decoder_tb.failures | 0 | 0 | | |
| decoder_reset | decoder_tb.unknown_outputs | 0 | 0 | | |
| decoder_routing | decoder_flow.violations (layout) | 0 | 0 | | |
| decoder_setup_slack | decoder_flow.setup_slack_ns, worst of ss_n40C_1v60 and ff_100C_1v95 | at least 0 ns | 3.092 | | |
| decoder_hold_slack | decoder_flow.hold_slack_ns, same | at least 0 ns | 0.139 | | |
| (information) | decoder_flow.power_mw, routed, tt_025C_1v80 | | 2.130 | | |
| array_inl (own row) | array_codes.array_inl_lsb | at most 0.5 LSB | below 0.0001 | below 0.0001 | below 0.0001 |
| cascode_source (own row) | cascode_op.casc_source_v at the 1.0 V swing | at least 0.35 V | 0.414 | 0.353 | 0.387 |
| cascode_source_low_vdd (own row) | same, tt at 1.62 V | at least 0.35 V | 0.371 | | |
| cell_current (own row) | cascode_op.cell_error_pct | within 3 % | +0.80 | -2.52 | +2.52 |
| cell_current_low_vdd (own row) | same, at 1.62 V | within 3 % | -1.28 | -2.52 | -0.44 |
| cascode_margin_low_vdd (own row) | cascode_op.casc_margin_v, ff, 85 C, 1.62 V | at least 0 V | | | 0.032 |
| supply_impedance (own row) | supply_ac.z_peak_ohm, -40 C and 85 C | at most 6.3 ohm | 4.98, 5.00 | 4.84, 5.17 | 5.55, 5.37 |

The supply row covers the transistors of the transmitter deck, in which the decoder runs as RTL. The routed decoder takes 2.130 mW at the typical Liberty view with every code bit toggling at half the clk_code edges (decoder_flow.power_mw), so the core takes 44.59 mW at typical in all, against the 46 mW of the plan and the specification's 50 mW. The decoder rows sit at the typical corner only, because their benches judge their own corners: the testbench has no device corner, and the flow script times the routed decoder at the slow and the fast corner, each with its own Liberty and a 5 % derate.

The deck's node 0 is not the cells' ground. The core's vss returns through two bond wires and bounces by about 100 mV at full code, so the bias lines are also given against vss (doc/failures.md, item 26). Carrier leakage rose by about 9 dB with the six-transistor gating against the CI run of commit 95eacca, whose disabled cells hold their switch gates low only between pulses (item 25). The stretch row of image rejection under mismatch is missed by 0.98 dB in sample 4 (39.02 dBc). irr_db read 1.84 dB higher at typical with the sign-off solver settings than with a converged run on the circuits of commit 95eacca (make solver, section 4), and 1.73 dB lower on those of commit 28db696, so the solver moves it by about 2 dB either way near 47 dBc. make solver was not run on the six-transistor gating.

Both configurations ended `SIGNOFF PASS` in that run, with every row at every corner and on the eight mismatch samples passed and every planted fault caught: thermometer_rows_array by array_inl (7.00 LSB), thermometer_rows_model by inl (7.58 to 7.68 LSB) and decoder_off_by_one by the decoder testbench. The clock generator's own configuration (`signoff/clkgen.toml`) judges it on its layout as listed below.

| Check | Result |
|---|---|
| drc (KLayout deck and Magic) | no violation |
| lvs | 247 devices and 10 ports match |
| pex (capacitance only) | 505.7 fF of wiring, 2,592 um2 |
| clkgen_quadrature (at most 2 deg, four sign states) | 0.146, 0.360 and 0.145 deg at typical, slow_cold and fast_hot |
| clkgen_quadrature_mismatch (at most 2 deg, eight samples at typical) | worst 1.537 deg (sample 5), samples from 0.725 to 1.537 deg |
| clkgen_startup (at most 8 pin-clock periods from 90 % of a vdd ramp, no .ic) | 4.27, 5.85 and 3.99 periods |
| clkgen_divider_margin (divides at 2.26 GHz at slow_cold) | divides |
| fault clkgen_layout_slip | pass: caught by lvs:hydrac_clkgen: unmatched nets of the layout: net@(0.325,39.225) (5 nfet_01v8 gate, 1 nfet_01v8 s |
| fault sign_mux_slip | pass: caught by spec:clkgen_quadrature: 180.083 deg (at most 2) at slow_cold; 3 values from 90.077 to 180.08, 3 outs |

## 4 Design runs

The design runs below are make targets or single benches run with `signoff sim`, each once, and are not part of CI. Commit f101a49 holds the six-transistor cell gating of section 1, and commit 85d8e21, whose CI run is given above, holds the same circuits with the sign steps of tx_quadrants held 12 periods. Rows on commit 95eacca or earlier are on the NAND2 gating; rows on commit 28db696 or earlier are also before the cascode gate line and the merged idle path of the array decks.

| Run | Corners | Figures | Circuits |
|---|---|---|---|
| cell gating, cut of tx_axes to 15 ns, three runs at once (doc/failures.md, item 24) | typical | 24.1 ms of wall clock a Newton iteration (ngspice's analysis time over its iterations) with the NAND2 gating, 22.0 ms with eight gating transistors a cell, 17.2 ms with four | 95eacca and two variants |
| switch-gate pulse, cuts of tx_quadrants to 16 ns with the gates saved (item 25) | slow_cold, typical, fast_hot | middle cell's p gate above 0.81 V for 22.7, 23.4 and 24.0 % of the period with the NAND2 gating, 21.1 % at slow_cold with the first sizing, and 22.9, 24.0 and 24.6 % with the sizes kept (run without the drivers' junction areas) | 95eacca, f101a49 and variants |
| first sizing of the gating, `signoff run` (item 25) | typical, slow_cold, fast_hot | pout_dbm 7.58, 6.54 and 7.90 dBm; leakage_dbc -63.9, -63.7 and -63.5 dBc; irr_db 46.97, 39.67 and 52.83 dBc, worst of eight samples 38.22 dBc; the array benches refused, since array_codes still held its pulse lines high | the first sizing, not committed |
| sign step (-63,63) with 0.5 and 0.6 um driver nfets under 3.5 um pfets, tx_quadrants (item 25) | slow_cold | refused at +0.052 and +0.058 dB | variants of f101a49 |
| tx_settle_quadrants, 16-period holds (item 25) | slow_cold | after 8 periods the turn-on is 0.157 dB and the sign steps -0.032, -0.069 and -0.007 dB from their settled carrier, after 12 periods 0.002, -0.002, -0.038 and -0.007 dB | f101a49 |
| tx_quadrants with (-63,63) held 12 periods | slow_cold | pout_dbm 6.94 dBm, every segment settled | f101a49 with that hold |
| tx_quadrants with iref at 47.5 uA, the command of make crossed_tx_power | slow_cold | pout_dbm 6.574 dBm against the 6.8 dBm budget; casc_margin_v 0.312 V; supply_mw 31.61 mW; every segment settled; with only (-63,63) held 12 periods, (-63,-63) was refused at -0.317 deg | 85d8e21 |
| vbias ripple, tx_quadrants with three bias changes (item 26) | typical | vbias_i 12.0, 4.6, 5.8 and 3.2 mV and the strap's far end 43.2, 45.1, 10.7 and 12.5 mV against vss, for none, 60 pF path capacitors, 5 pF along the strap and both; pout_dbm 7.84, 7.60, 7.57 and 7.52 dBm; vss bounce 94 to 106 mV | f101a49 and variants |
| cascode gate line, cascode_op (make cascode and crossed_cascode) | typical, slow_cold, fast_hot; tt at 1.62 V; ff, 85 C, 1.62 V; the four crossings | cell_error_pct +0.80, -2.52 and +2.52 % at the three corners, -1.28 % at tt and 1.62 V, -0.44 % at ff, 85 C, 1.62 V, and +1.17, -2.51 and +2.57 % at slow_cold_high_vdd, slow_low_passives and fast_high_passives; casc_source_v 0.414, 0.353 and 0.387 V, 0.371 V, 0.361 V, and 0.468, 0.359 and 0.349 V; casc_margin_v 0.195, 0.110 and 0.379 V, 0.052 V, 0.032 V, and 0.360, 0.104 and 0.419 V; about 5 CPU s a run | 98c8bb1 |
| cascode gate line, bias_ac | typical, slow_cold, fast_hot | vbias recovers with 6.35, 6.79 and 5.97 ns (6.19, 6.52 and 5.71 ns with the gates on vdd); path isolation 46.3, 49.8 and 42.6 dB | 98c8bb1 |
| tx_quadrants (`signoff sim`, no mismatch samples) | typical, slow_cold, fast_hot | pout_dbm 7.73, 7.02 and 7.99 dBm; casc_margin_v 0.313, 0.272 and 0.496 V; supply_mw 41.32, 32.05 and 48.73 mW; vcasc ripple 54.6, 71.6 and 44.4 mV at the bias and 107.3, 94.1 and 112.5 mV at the far cell; every segment settled; 678, 616 and 750 CPU s | 98c8bb1 |
| make crossed_tx_power (tx_quadrants, iref at 47.5 uA) | slow_cold | pout_dbm 6.654 dBm against the 6.8 dBm budget; casc_margin_v 0.305 V; supply_mw 31.08 mW | 98c8bb1 |
| make crossed_tx_margin (tx_quadrants) | ff, 85 C, 1.62 V | casc_margin_v 0.190 V against 0.05 V, casc_trough_v 0.789 V, pout_dbm 7.33 dBm, supply_mw 35.39 mW, every segment settled; 573 CPU s | 95eacca |
| make solver (tx_quadrants and tx_axes with the sign-off settings against reltol 1e-3, bypass off and xtrtol 1) | typical | normalised segment phasors within 0.047 dB and 0.125 deg (tx_quadrants) and 0.021 dB and 0.061 deg (tx_axes) of the reference, within the rule; pout_dbm moved 0.014 dB; irr_db read 48.73 against 46.89 dBc, 1.84 dB higher with the sign-off settings; the reference took 2,390 CPU s for both decks and the sign-off settings 1,029 s | 95eacca |
| tx_axes with the turn-on to (63,0) held 8 periods (doc/failures.md, item 23) | slow_cold | (63,0) refused at -0.073 dB; -0.066 dB with the diode's cascode gates straight on vcasc, -0.060 dB with the path resistors halved, -0.066 dB with the main capacitor halved; with the gates on vdd (b5a76aa) settled, 0.015 dB across the window | 98c8bb1 and its variants |
| tx_axes with the turn-on to (63,0) held 12 periods | slow_cold | irr_db 43.55 dBc, gain imbalance 0.114 dB, phase imbalance 0.130 deg; (63,0) moves 0.004 dB across its window; 444 CPU s | 95eacca |
| array decks with the idle path merged into one cell 63 times as wide (doc/failures.md, item 21) | typical, slow_cold | array_carrier 221 CPU s against 443 s at slow_cold, and code 16 settles within 0.01 deg; the I table moves by at most 0.024 dB and 0.35 deg against the whole idle array at typical; with reltol 1e-3 the run takes 289 CPU s and moves the entries by up to 0.10 dB and 0.6 deg; model_inl 251 against 535 CPU s, 0.991 LSB clean and 7.70 LSB with the thermometer fault; the model bench at typical 1,431 against 2,126 CPU s | b5a76aa against 938f424 |
| model_inl clean and with the thermometer fault | slow_cold | inl_lsb 0.998 and 7.68 LSB; 290 and 298 CPU s | 98c8bb1 |
| array_codes with 50 ns code steps in place of 100 ns, not kept | slow_cold, fast_hot | 86 and 93 CPU s, no saving, since the set-up and the operating point dominate | 98c8bb1 |
| tx_quadrants and tx_axes (`signoff sim`, no mismatch samples) | typical, slow_cold, fast_hot | pout_dbm 7.99, 6.73 and 8.72 dBm; casc_trough_v 0.877, 0.809 and 0.985 V, which set cascode_op's 1.0 V swing; casc_margin_v 0.073, 0.238 and -0.057 V; cascode gate (vdd) ripple 95, 117 and 114 mV peak to peak; irr_db 46.0, 48.5 and 44.5 dBc; every segment settled | 28db696 |
| make solver (tx_quadrants and tx_axes with the sign-off settings against reltol 1e-3, bypass off and xtrtol 1) | typical | normalised segment phasors within 0.047 dB and 0.191 deg (tx_quadrants) and 0.034 dB and 0.106 deg (tx_axes) of the reference, within the rule; pout_dbm moved 0.001 dB and quad_error_db 1.63 dB (-36.76 against -38.40 dB); irr_db read 46.01 against 47.74 dBc, 1.73 dB lower with the sign-off settings; the reference took 2,746 CPU s for both decks | 28db696 |
| solver study, one setting at a time on tx_quadrants and tx_modes (doc/failures.md, item 18) | typical | with bypass on, phasors moved by up to 0.119 dB and 0.50 deg (tx_quadrants) and the low-range carrier by 1.27 deg (tx_modes); with bypass off by at most 0.030 dB and 0.165 deg and 0.003 dB and 0.132 deg; reference 1,809 and 2,081 CPU s against 777 and 716 s with bypass off | bdef324 |
| make supply (supply_ac with the two vss wires) | typical, slow_cold, fast_hot at -40 C and 85 C | 4.84 to 5.55 ohm; 6.44 to 7.48 ohm with the former 90 pF damped part (doc/failures.md, item 20) | 28db696 |
| model_inl with the vbias line at 65 ohm and at 8 ohm | fast_hot | inl_lsb 3.08 and 1.09 LSB, top_gain_db 1.17 and 0.43 dB | 28db696 apart from the line, before the pre-roll of array_carrier |
| make cascode (cascode_op at the 1.0 V swing) | typical, slow_cold, fast_hot | cell 206.0, 189.8 and 216.7 uA (+0.97, -6.59 and +5.79 % of 4 iref); cascode source 0.576, 0.375 and 0.774 V; Vds - Vdsat 0.019, 0.090 and -0.045 V | 28db696 |
| replica bias for the cascode gates, not kept (doc/failures.md, item 19) | typical, slow_cold, fast_hot, crossings | 220 uA within -2.65 to +1.47 %; tx_quadrants 8.49, 7.87 and 8.70 dBm and 7.49 dBm at slow_cold with iref at 47.5 uA; vcasc ripple 70 to 107 mV; tx_axes (0,63) refused at +0.055 dB | the replica's circuits, from commit bdef324 |
| decoder power (decoder_flow) | tt_025C_1v80 | power_mw 2.130: sequential 0.759, combinational 0.712 and clock tree 0.660 mW; 1.407 mW at OpenSTA's default activity of 0.1 | 28db696 |
| clkgen_quad over eight samples, each sign state (the row clkgen_quadrature_mismatch) | typical | 0.814, 1.044, 0.802, 1.067, 1.482, 0.776, 1.267 and 0.827 deg; the worst state has a sign at 1 in five of the eight; 215 CPU s | the clock generator of commit 6023177, unchanged |

The runs make settle, make superposition, make balun, make noise, make offsets and make iref were made on the circuits of commit 6023177 or earlier, before the fixture took its vss bond wires, the decoupling and vbias strap changed and the cascode gates moved to their line, and were not run again. Their figures are in the git history of this file. make supply and the clock generator and decoder parts of `make crossed` were not run on the circuits of commit 98c8bb1 either; supply_ac runs in CI (section 3). make solver, make crossed_tx_margin and the cascode crossings were not run on the six-transistor gating.

## 5 Budgets

The budgets of the architecture are compared below with what was measured.

| Quantity | Budget | Measured | Run |
|---|---|---|---|
| Output power at the worst corner | at least 6.8 dBm, iref at 47.5 uA | 6.57 dBm at slow_cold with iref at 47.5 uA, missed; 6.94 dBm with iref at 50 uA | the command of make crossed_tx_power on 85d8e21; CI run |
| Supply power at typical | at most 46 mW with the decoder | 44.59 mW (42.46 mW of transistors and 2.13 mW of decoder) | CI run |
| Cascode margin at the real trough | at least 0.05 V | 0.306, 0.278 and 0.484 V at typical, slow_cold and fast_hot; 0.032 V in cascode_op at ff, 85 C, 1.62 V (at least 0 V) | CI run |
| Cell current | within 3 % of 4 iref | -2.52 to +2.52 % at the corners, -2.51 to +2.57 % at the crossings | CI run; crossed_cascode on 98c8bb1, whose tail, switches and cascodes are unchanged |
| Cascode gate ripple | at most 10 mV | against vss, 18.0 to 21.6 mV at the bias and 72.8 to 112.6 mV at the far cell at full code, 29.4 to 47.9 mV and 69.7 to 93.3 mV at (63,0), missed | CI run |
| vbias ripple | at most 2 mV | against vss, 9.1 to 14.5 mV at the bias and 32.9 to 50.8 mV at the strap's far end, missed | CI run; doc/failures.md item 26 |
| Drain compression at (63,63) | at most 0.2 dB | -0.193, -0.039 and -0.127 dB | CI run (model.compression_db) |
| Balun loss | at most 1.0 dB | 0.67 dB on the circuits of commit d917004, not rerun | make balun |
| TSPC counter toggle rate | at least 2.26 GHz at slow_cold | divides | clkgen_divider_margin row |
| Supply resonance peak | at most 6.3 ohm | 5.55 ohm at worst | supply_impedance row |
| Kit devices in a transmitter deck | | 2,374 (clock generator 258, arrays 2 x 995, bias 91, pulse-line drivers 24, sign buffers 8, decoupling 3), against 3,374 with the NAND2 gating | counted from the composed decks |
| Whole CI | at most 45 min on 8 cores, and 200 CPU min | 236.4 CPU min (14,049 s user and 135 s system) and 71.4 min on 8 cores, both missed; 118.0 CPU min (6,984 s user and 97 s system) and 35.3 min on a faster machine of 8 cores | `/usr/bin/time -v bash .ci/run` on a fresh clone of 85d8e21, and of 0a1bd26 on the faster machine |

The run cost of the CI run of commit 85d8e21 is given deck by deck below. Each run is single-threaded and four ran at once on the eight cores, so a run's wall time, from its deck's start to its last file, bounds its CPU time from above. The model benches write the CPU time of each of their decks, which is given where it is known.

| Deck | Simulated ns | Runs (seconds each) | Minutes |
|---|---|---|---|
| tx_quadrants | 107.7 | 3 (811, 751 and 850 s wall) | 40.2 |
| tx_modes | 80.1 | 3 (642, 549 and 604 s wall) | 29.9 |
| tx_axes | 52.4 | 3 corners and 8 samples (325 to 367 s wall) | 64.3 |
| model (array_codes, array_carrier, array_carrier_q, tx_model with its low-range segment, the model) | | 3 (1,275, 1,224 and 1,228 CPU s) | 62.1 |
| model_inl (array_codes, array_carrier, the model) | | 3 (211, 217 and 201 CPU s) | 10.5 |
| array_codes | | 3 (62, 55 and 60 s wall) | 3.0 |
| decoder_flow and decoder_tb | | 2 (219 and 11 s wall) | 3.8 |
| planted faults (model_inl and array_codes at each corner, the decoder; 560 s wall for the group) and the rest (cascode_op, supply_ac, the clock generator's configuration, the layout build and pytest) | | | 22.6, the total less the rows above |

Against the CI run of commit 95eacca (269.7 CPU min, 82.4 min on eight cores), the six-transistor gating took 1,000 kit devices out of every transmitter deck (doc/failures.md, item 24). A Newton iteration now takes 18.2 ms in tx_axes, 22.1 ms in tx_quadrants and 22.5 ms in tx_modes at typical, against 26.1 and 25.1 ms for the first two before (wall clock, ngspice's analysis time over its iterations), and the model bench fell from about 1,490 to about 1,240 CPU s a corner with tx_model_low merged into tx_model. The sign steps of tx_quadrants now hold 12 periods (item 25), which added 18.4 simulated ns to each of its runs. The first CI run of these circuits, on commit f101a49, failed on the first sign step at slow_cold and took 232.4 CPU minutes while design runs shared the machine. On a two-core machine the run would take about 118 minutes (236.4 CPU minutes over two cores, if both stay busy), against the 120 minutes that CI may take there; that is an estimate, not a run.

The same circuits and decks took half the CPU time on another machine of eight cores (AMD EPYC) in the .ci/run of a fresh clone of commit 0a1bd26, with the same figures printed: 118.0 CPU minutes and 35.3 minutes in all, and 538 to 565 CPU s a corner written by the model bench's decks against 1,224 to 1,275. Both budgets therefore stay open until the slower machine meets them.

## 6 Use

The project needs the machine's ngspice 45 (with d_cosim and KLU), Icarus Verilog 13, Magic, Netgen, KLayout with its Python module under `$PYTHON_EXE`, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and matplotlib, and the sign-off tool `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`, which holds every figure not yet met and every part not yet built.

The main job runs the transmitter at typical, prints its figures and writes a spectrum plot (`build/tx_quadrants_spectrum.png`). It is one ngspice run of about 13 minutes, which prints only when it ends:

    make tx

The tests run the measurement's own tests and then `signoff run` on each configuration in `signoff/`:

    make test

`make help` lists the targets. The main job installs the Python packages first (`make deps`), as `.ci/run` does, and every measurement command answers `--help`. Design runs are make targets: `make solver`, `make settle`, `make superposition`, `make bias`, `make cascode`, `make supply`, `make balun`, `make crossed`, `make offsets` and `make iref`. `make layout` builds the clock generator's GDS under build/ and `make layout-png` its picture. `make decoder-tb` runs the decoder's testbench and `make decoder-flow` its stock flow under build/flow. `make model-records` runs the model bench at the three corners and the model over every code (`python3 -m hydrac.records`), and `make datasheet` makes the datasheet's noise, harmonics and plots (`make noise`, `make harmonics`, `make plots`, `make model-records`, `make layout-png`).
