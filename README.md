# HYDRAC

HYDRAC is a 2 x 7-bit Cartesian I/Q RF-DAC for 433.92 MHz on SKY130 (sky130A). It is the transmit IP of an industrial wireless sensor chip and delivers at least +6 dBm into 50 ohm through an off-chip balun, with no mixer and no analog baseband. Two arrays of 63 unary current cells, one for I and one for Q, pull on a shared pair of drains. Each cell conducts only inside its own quarter of the carrier period, so the I and Q currents add as orthogonal vectors and the output is Re{(I + jQ) exp(j w t)}.

## 1 Design

```
                  +-------------------------------------------------------+
 clk4x ---------->| hydrac_clkgen: TSPC Johnson /4, sign muxes, 25 % ANDs  |--- clk_code
 1735.68 MHz      +---+-----------+-----------+-----------+---------------+
                      | lo_ip     | lo_in     | lo_qp     | lo_qn
                  hydrac_lodrv x4 (tapered inverters, 650 um lines)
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

Each unit cell holds a tail of four 50 uA fingers mirrored from iref, two data-gated nfet_01v8 switches (lo AND en) and two nfet_g5v0d10v5 cascodes whose gates sit at vdd. Fingers 1 to 3 are one three-finger device behind one range switch, so the low range keeps one finger in four (-12.04 dB). The bias mirrors iref into a main diode of 28 tail-finger units at 1.4 mA, whose low 1/gm lets the common charge step of a code change recover in about 6 ns (make bias, commit 1b79ee0). Each path then takes its bias through its own 104 ohm kit resistor and 20 pF MIM capacitor, which isolate the paths by 43 to 50 dB at twice the carrier. The thermometer decoder (`rtl/hydrac_decoder.sv`) registers the codes on clk_code, the carrier divided by four. In the transmitter benches it runs as RTL in Icarus through ngspice's d_cosim, and each of its outputs reaches the cells through a sky130_fd_sc_hd buffer. The decoder is signed off by its own self-checking testbench and by the kit's stock OpenROAD flow on sky130_fd_sc_hd at the slow and fast corners.

The real-number model (`model/hydrac_model.sv`) gives the carrier phasor against code as the sum of two phasors a quarter period apart, P = L + R (s_I A_I T(|I|) exp(j theta) + s_Q A_Q T(|Q|) exp(j (theta + 90 deg + phi))). Its amplitude table T takes its shape from the static current of one array at every code and its correction from the array's carrier at codes 32 and 63, and the path gains and phases come from the whole transmitter at (63,0) and (0,63). The range ratio R is the design's one finger in four, and the leakage L is zero, because the model benches hold neither a low-range nor a zero code within the run-cost budget. tx_modes measures both on the transistors. Each model bench simulates these block runs itself at its corner (`hydrac/model.py`). The datasheet is `doc/datasheet.rst`.

The blocks and their files are listed below.

| Block | File | Contents |
|---|---|---|
| hydrac_clkgen | circuits/clkgen/hydrac_clkgen.spice, layout/hydrac_clkgen.py | clock buffer, TSPC counter, sign muxes, 25 % gates, clk_code divider; layout script |
| hydrac_lodrv | circuits/hydrac_lodrv.spice | pulse-line driver, one per line |
| hydrac_bias | circuits/hydrac_bias.spice | iref mirror, main vbias diode, per-path vbias filters |
| hydrac_cell | circuits/hydrac_cell.spice | tail, range finger, gated switches, cascodes |
| hydrac_array | circuits/hydrac_array.spice | 63 cells, enable and range buffers, wire loads |
| hydrac_top | circuits/hydrac_top.spice | all blocks, drain lines, pads, supply decoupling |
| decoder | rtl/hydrac_decoder.sv, circuits/hydrac_decoder_cosim.spice, rtl/hydrac_decoder_tb.sv, flow/ | decoder RTL, its d_cosim wrapper, its testbench and its stock-flow script |
| model | model/hydrac_model.sv, model/hydrac_model_sweep.sv, hydrac/model.py | real-number model, its code sweep, and the model benches that build its tables |
| balun | benches/balun.spice | lumped balun fixture, windings of Q 10, both sides tuned |
| measurement | hydrac/ | coherent carrier DFT, the RF figures, harmonics, the settling record and the model tables, in Python |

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

The figures below were printed by the whole `signoff run` of commit 6023177 that `.ci/run` made on a fresh clone on this machine. The clock generator is simulated from its extracted layout (capacitance only), every other block is the schematic with estimated wire loads, and the decoder runs as RTL. Model figures come from the real-number model, whose tables each model bench builds from its own block runs at the same corner. The decoder's routing and slack come from its routed layout.

| Row | Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| pout_full | tx_quadrants.pout_dbm | at least 6 dBm | 7.95 | 6.69 | 8.81 |
| supply_power | tx_quadrants.supply_mw | at most 50 mW at typical | 39.35 | 30.68 | 48.74 |
| function_typical, function | tx_quadrants.quad_error_db | at most -20 dB | -36.0 | -32.4 | -40.8 |
| drain_efficiency (stretch) | tx_quadrants.drain_eff_pct | at least 30 % at typical | 24.0, missed | 23.7 | 23.7 |
| low_range_drop | tx_modes.low_drop_db | 10.5 to 13.5 dB | 12.37 | 12.37 | 12.35 |
| carrier_leakage | tx_modes.leakage_dbc | at most -40 dBc | -74.0 | -65.6 | -78.2 |
| image_rejection | tx_axes.irr_db | at least 30 dBc | 45.6 | 50.6 | 44.9 |
| (information) | tx_axes.gain_imbalance_db | | 0.065 | 0.051 | 0.032 |
| (information) | tx_axes.phase_imbalance_deg | | 0.42 | -0.04 | 0.61 |
| image_rejection_mismatch | tx_axes.irr_db, worst of 8 samples | at least 26 dBc | 41.9 (8 samples from 41.9 to 50.4) | | |
| image_rejection_mismatch_stretch | same, stretch | at least 40 dBc | 41.9, met | | |
| inl | model_inl.inl_lsb (model) | at most 2 LSB | 0.782 | 0.623 | 1.094 |
| (information) | model_inl.dnl_lsb (model) | | 0.051 | 0.039 | 0.069 |
| (information) | model_inl.top_gain_db (carrier per code at 63 over 32) | | 0.21 | 0.17 | 0.30 |
| model_agreement | model.agreement_db (model against the transistors at (63,63)) | at most 0.5 dB | 0.256 | 0.113 | 0.191 |
| (information) | model.model_dbm and model.transistor_dbm | | 8.21, 7.95 | 6.85, 6.74 | 9.02, 8.83 |
| decoder_bench | decoder_tb.failures | 0 | 0 | | |
| decoder_reset | decoder_tb.unknown_outputs | 0 | 0 | | |
| decoder_routing | decoder_flow.violations (layout) | 0 | 0 | | |
| decoder_setup_slack | decoder_flow.setup_slack_ns, worst of ss_n40C_1v60 and ff_100C_1v95 | at least 0 ns | 3.092 | | |
| decoder_hold_slack | decoder_flow.hold_slack_ns, same | at least 0 ns | 0.139 | | |
| array_inl (own row) | array_codes.array_inl_lsb | at most 0.5 LSB | 0.0063 | below 0.0001 | 0.0066 |
| cascode_source (own row) | cascode_op.casc_source_v | at least 0.35 V | 0.591 | 0.383 | 0.798 |
| cascode_margin_low_vdd (own row) | cascode_op.casc_margin_v at 1.62 V | at least 0 V, fast_hot | | | 0.033 |
| supply_impedance (own row) | supply_ac.z_peak_ohm at -40 C and 85 C | at most 6.3 ohm | 5.07, 5.10 | 4.95, 5.27 | 5.63, 5.46 |

The decoder rows sit at the typical corner only, because their benches judge their own corners: the testbench has no device corner, and the flow script times the routed decoder at the slow and the fast corner, each with its own Liberty and a 5 % derate.

The sign-off run ended `SIGNOFF PASS` for hydrac, with the own rows and budgets still open listed in `signoff/pending`, and `SIGNOFF PASS` for the clock generator's own configuration (`signoff/clkgen.toml`), which judges it on its layout as listed below. The planted faults were all caught.

| Check | Result |
|---|---|
| drc (KLayout deck and Magic) | no violation |
| lvs | 247 devices and 10 ports match |
| pex (capacitance only) | 505.7 fF of wiring, 2,592 um2 |
| clkgen_quadrature (at most 2 deg) | 0.139, 0.164 and 0.136 deg at typical, slow_cold and fast_hot |
| clkgen_divider_margin (divides at 2.26 GHz at slow_cold) | divides |
| fault sign_mux_slip (I selects exchanged in schematic and layout) | caught by clkgen_quadrature |
| fault clkgen_layout_slip (ph270 routed to a ph90 mux gate) | caught by lvs |
| fault thermometer_rows (cells 24 to 30 on the enable of cell 31, in hydrac.toml) | caught by array_inl and by inl |
| fault decoder_off_by_one (thermometer bit k set from magnitude k, in hydrac.toml) | caught by decoder_bench |

## 4 Design runs

The design runs below are make targets or single benches run with `signoff sim`. Each was run once, at the corners and on the commit given, and is not part of CI.

| Run | Corners | Figures | Commit |
|---|---|---|---|
| make settle (tx_settle_quadrants, tx_settle_modes and tx_settle_axes: every code step of the transmitter benches, each held 16 periods against periods 13 to 16) | typical, slow_cold, fast_hot | Every 12-period window within 0.040 dB and 0.20 deg. The 8-period windows of the steps that now take 8-period holds are within 0.033 dB and 0.18 deg, and those of the turn-on to full code and the range step read up to 0.076 and 0.074 dB, so these keep 12 periods (table below) | the decks and circuits of 6023177; the quadrant deck at typical, the mode deck at slow_cold and the axis deck at typical and slow_cold were run from an uncommitted copy with the same segments, fixture and circuits |
| make settle on the former tx_settle deck (turn-on and one sign step, each held 24 periods, first capture at 9.93 ns) | typical, slow_cold, fast_hot | Worst window of a 12-period hold against the 24-period reference: 0.022 dB and 0.055 deg, 0.015 dB and 0.033 deg, 0.009 dB and 0.018 deg. Worst window of an 8-period hold: 0.074 dB and 0.151 deg, 0.072 dB and 0.079 deg, 0.031 dB and 0.095 deg, all from the turn-on | 1b79ee0 |
| make settle with the former bias | typical | Worst 12-period window 0.123 dB and 0.242 deg, 8-period window 0.184 dB | d265ef8 |
| make superposition (tx_superposition) | typical, slow_cold, fast_hot | superposition_db 0.225, 0.134 and 0.176 dB (budget 0.2 dB); irr_db 45.3, 47.0 and 45.4 dBc | 1b79ee0 |
| make bias (bias_ac) | typical, slow_cold, fast_hot | path isolation at 868 MHz 46.4, 50.0 and 42.8 dB; common-mode time constant 6.2, 6.5 and 5.7 ns; bias current 1.67, 1.62 and 1.70 mA | 1b79ee0 |
| make cascode (cascode_op) | slow_cold, fast_hot | cascode source 0.383 V and cell 190.2 uA at slow_cold; cascode Vds - Vdsat 0.099 V at a 0.85 V trough and cell 217.4 uA at fast_hot | 1b79ee0 |
| make crossed | ss -40 C 1.98 V, ff 85 C 1.62 V, ss with low passives, ff with high passives | see below | 1b79ee0 (0d33aad for the extracted clock generator) |
| python3 -m hydrac.model records, the second step of make model-records (the model over every code, the whole constellation and a single-sideband tone of 60 codes at bin 37 of 1024 code periods) | typical, slow_cold, fast_hot | I-axis INL 0.771, 0.678 and 1.051 LSB, DNL 0.051, 0.042 and 0.066 LSB; worst distance of the 127 x 127 constellation from the grid of its corners 1.24, 1.08 and 1.68 % of full scale; single-sideband image -45.3, -47.0 and -45.4 dBc and worst spur -41.7, -42.8 and -39.0 dBc; doc/hydrac_model_transfer.png. The Q path takes the I array's table shape, so its INL equals the I axis. | the tables of the model bench in the CI run of d917004 |
| make balun (balun_zin: idle core at code (0,0), 2 mA test current at the carrier) | typical | Zin 200.5 - j5.2 ohm, loss 0.67 dB (budget 1.0 dB), 255 CPU s | the circuits of d917004 with balun_zin as committed |
| make noise (tx_noise, an estimate from .noise) | typical | -156.8 dBm/Hz into 50 ohm, -164.4 dBc/Hz; amplitude noise -121.0, -129.2 and -136.8 dBc/Hz at 10 kHz, 100 kHz and 1 MHz; 238 CPU s | circuits of d917004 |
| harmonics and plots (the modules of make harmonics and make plots, on the tx_quadrants waveform of the sign-off run) | typical | carrier 7.99 dBm; 2nd to 5th harmonic -56.5, -18.9, -54.1 and -28.6 dBc; the 4th moves from -49.1 to -36.7 dBm over the quadrant codes; doc/hydrac_spectrum.png, doc/hydrac_constellation.png | d917004 |
| clkgen_tb (pulse widths at the far end of each pulse line, with the pulse-line drivers as load) | typical, slow_cold, fast_hot | balanced driver, as built: 522 to 540, 496 to 522 and 539 to 553 ps against the 576 ps quarter period; a skewed driver tried (28 and 28 um first stage, not kept, doc/failures.md item 11): 575 to 592, 565 to 591 and 585 to 599 ps; quadrature error 0.14, 0.15 and 0.11 deg with either | d917004, and the driver of e0e1e1c |
| solver settings for the run cost (tx_quadrants) | typical | xtrtol 8 moved a segment phasor by 0.11 dB and 0.47 deg against xtrtol 3, outside the 0.05 dB and 0.3 deg of the rule, and abstol 1e-10 left the iteration count within 1 %, so neither was taken | d917004 |
| make decoder-flow (stock flow, two corners) | ss_n40C_1v60, ff_100C_1v95 | as the sign-off run; 317 CPU s | d917004 |
| solver setting (tx_quadrants with reltol 2e-3, and with reltol 3e-3 and xtrtol 3) | typical | segment phasors normalised to the first within 0.030 dB and 0.10 deg, pout_dbm 8.640 and 8.584, quad_error_db -38.04 and -37.17 dB, 939 and 515 CPU s | d265ef8 |

The holds of the transmitter benches follow the settling of each code step. The table below gives the window of an 8-period hold against periods 13 to 16 of make settle, at typical, slow_cold and fast_hot, and the hold that each step takes. Where two decks hold the same step, the worse reading is given.

| Step | Benches | 8-period window, dB | 8-period window, deg | Hold |
|---|---|---|---|---|
| turn-on to (63,63) | tx_quadrants, tx_modes | 0.076, 0.069, 0.056 | 0.006, 0.089, -0.038 | 12 |
| sign of I, of Q and of I back | tx_quadrants | -0.018 to -0.010, -0.011 to 0.017, -0.012 to 0.007 | 0.041 to 0.075, 0.048 to 0.123, 0.006 to 0.157 | 8 |
| range step to low range | tx_modes | -0.035, -0.074, -0.042 | 0.118, -0.152, -0.118 | 12 |
| turn-off to (0,0) | tx_modes | 0.056, 0.027 and 0.013 % of full scale | | 8 |
| turn-on to (63,0) | tx_axes, tx_superposition | 0.009, 0.031, 0.033 | 0.034, 0.014, -0.092 | 8 |
| (63,0) to (0,63) | tx_axes, tx_superposition | -0.008, 0.006, -0.030 | 0.041, 0.111, 0.176 | 8 |
| (0,63) to (63,63) | tx_superposition | 0.044, 0.027, 0.030 | 0.062, 0.037, -0.015 | 12 |

The step from (0,63) to (63,63) meets the 0.05 dB at 8 periods, but only by 0.006 dB at typical, so the model bench keeps 12 periods there. hydrac.rf holds the same table, refuses a waveform whose holds differ from it, and a test compares it with each deck. The tail of the turn-on at typical with the former bias and first capture (make settle, commit 1b79ee0) is listed below against the carrier of periods 21 to 24.

| Period | 4 | 5 | 6 | 8 | 10 | 12 | 16 | 20 |
|---|---|---|---|---|---|---|---|---|
| Carrier (dB) | +0.089 | +0.113 | +0.076 | +0.044 | +0.024 | +0.005 | +0.004 | +0.006 |
| Phase (deg) | +0.30 | +0.09 | -0.02 | +0.07 | -0.03 | +0.02 | +0.02 | +0.01 |

The crossed corners take each block's shortest bench to the crossings of the specification's ranges. Every block works there, and the table below gives the figures.

| Bench | ss, -40 C, 1.98 V | ff, 85 C, 1.62 V | ss, -40 C, 1.62 V, low passives | ff, 85 C, 1.98 V, high passives |
|---|---|---|---|---|
| clkgen_tb, extracted: divides, worst quadrature error | yes, 0.149 deg | yes, 0.172 deg | yes, 0.143 deg | yes, 0.154 deg |
| clkgen_tb at 2.26 GHz, extracted | divides | divides | divides (quadrature error 1.8 deg) | divides |
| cascode_op: cell, cascode source, margin at the 0.85 V trough | 212.8 uA, 0.666 V, 0.308 V | 198.7 uA, 0.510 V, 0.033 V | 190.2 uA, 0.383 V, 0.238 V | 217.4 uA, 0.798 V, 0.099 V |
| array_codes: INL | below 0.0001 LSB | below 0.0001 LSB | below 0.0001 LSB | below 0.0001 LSB |
| supply_ac: peak impedance | 4.95 ohm | 5.46 ohm | 5.63 ohm | 5.26 ohm |
| decoder_cosim | no mismatch | no mismatch | no mismatch | no mismatch |

Two blocks failed at the crossings before they were mended (doc/failures.md, items 6 and 7). The cascode had -0.001 V of margin fast, hot and at 1.62 V, and the supply peak reached 6.73 ohm with low passives at -40 C and 6.47 ohm at fast_hot. Both cases stay as the project's rows cascode_margin_low_vdd and supply_impedance. `make crossed` took 8.3 CPU minutes for the block benches on the schematic and 5.5 for the two clock generator benches on the extracted netlist.

The runs make offsets and make iref (the code lead against the capture edge, and iref at 47.5 and 52.5 uA) were made on commit 8bf406a with the former bias and clock generator, and were not run again on this design. balun_ac, whose operating point with the clock stopped was a false one, is replaced by balun_zin (doc/failures.md, item 14).

## 5 Budgets

The budgets of the architecture are compared below with what was measured.

| Quantity | Budget | Measured | Run |
|---|---|---|---|
| Output power at slow_cold | at least 6.8 dBm | 6.69 dBm, missed (listed in signoff/pending) | tx_quadrants, CI run |
| Supply power at typical | at most 42 mW | 39.35 mW | tx_quadrants, CI run |
| Drain swing | at most 0.85 V a side | cell 217.4 uA at fast_hot, about 0.89 V a side, missed; the cascode keeps 0.099 V at a 0.85 V trough | make cascode |
| Cascode source at slow_cold | at least 0.35 V | 0.383 V | cascode_source row |
| Settling from a code edge | every 12-period window within 0.05 dB and 0.3 deg; aim at 8-period holds | every 12-period window within 0.040 dB and 0.20 deg; 8-period holds after the sign steps, the axis codes and the turn-off, whose 8-period windows are within 0.033 dB and 0.18 deg; the turn-on to full code and the range step read up to 0.076 dB in an 8-period window, missed for those (listed in signoff/pending); the low-range segment of tx_modes turns by 0.076, 0.099 and 0.114 deg within its window against the 0.3 deg rule | make settle; CI run |
| vbias ripple and isolation | at most 2 mV, 30 dB at 868 MHz | 42.8 to 50.0 dB; ripple 14 mV peak to peak on each path node and 2.3 mV on the main node at typical, missed | make bias; a run of the former tx_settle deck at typical with the vbias nodes saved, made outside the committed deck |
| Superposition | within 0.2 dB | 0.256, 0.113 and 0.191 dB (model.agreement_db, which equals it here), missed at typical | CI run |
| Balun loss | at most 1.0 dB | 0.67 dB, Zin 200.5 - j5.2 ohm | make balun |
| TSPC counter toggle rate | at least 2.26 GHz at slow_cold | divides up to 2.31 GHz, extracted | clkgen_divider_margin row; a frequency sweep of the extracted clock generator on the files of commit 1c94167 |
| Supply resonance peak | at most 6.3 ohm | 5.63 ohm at worst | supply_impedance row |
| One transmitter deck | at most 8 CPU s a simulated ns | 5.6 s (tx_modes at slow_cold) and 6.2 s (tx_axes at typical), set-up included; in the CI run the wall time bounds it at 6.2 to 9.5 s, the most for the short tx_axes decks, whose set-up is a larger share | signoff sim alone on the machine, /usr/bin/time -v; CI run, deck table below |
| Transistors in a transmitter deck | | 3,321 (clock generator 247, arrays 2 x 1,499, bias 52) | counted from the netlists |
| Whole CI | at most 45 min on 8 cores, and 200 CPU min after the third step | 184.1 CPU min (10,864 s user and 181 s system), met; 55.4 min on 8 cores, missed | `/usr/bin/time -v bash .ci/run` on a fresh clone of 6023177 |

The run cost of the sign-off run of 6023177 is given deck by deck below. No /usr/bin/time ran around a single deck in CI, so the table gives each run's wall time, from its deck's start to the end of its last file, set-up included. Each run is single-threaded and four ran at once on the eight cores with nothing else on the machine, so a run's wall time bounds its CPU time from above. The first capture comes at 5.32 ns, 0.3 ns of reset before it, and each segment holds its code for the periods given in section 4.

| Deck | Simulated ns | Runs (wall s) | Minutes |
|---|---|---|---|
| tx_quadrants | 89.3 | 3 (606, 557 and 675 s) | 30.6 |
| tx_modes | 80.1 | 3 (528, 609 and 668 s) | 30.1 |
| tx_axes | 43.2 | 3 corners and 8 samples (292 to 409 s) | 60.5 |
| model (array_codes, array_carrier, tx_superposition 70.9 ns, the model) | | 3 (741, 677 and 716 s) | 35.6 |
| model_inl (array_codes, array_carrier, the model) | | 3 (221, 234 and 247 s) | 11.7 |
| thermometer fault on inl (model_inl again) | | 3 (151, 327 and 345 s) | 13.7 |
| array_codes and the thermometer fault on array_inl | | 6 (53 to 105 s) | 7.7 |
| decoder_flow (stock flow, slow and fast corners, 2 threads; 317 CPU s in make decoder-flow) | | 1 (289 s) | 4.8 |
| decoder_tb and the decoder fault | | 2 (12 and 8 s) | 0.3 |
| the rest: cascode_op, supply_ac, the clock generator's configuration, the layout build and pytest | | | about 5 |

With 12-period holds throughout and the first capture at 9.93 ns, the same run took 223.9 CPU minutes (commit 871b223). On a two-core machine the run of 6023177 would take about 92 minutes (184.1 CPU minutes over two cores). That is an estimate, not a run.

## 6 Use

The project needs the machine's ngspice 45 (with d_cosim and KLU), Icarus Verilog 13, Magic, Netgen, KLayout with its Python module under `$PYTHON_EXE`, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and matplotlib, and the sign-off tool `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`, which holds every figure not yet met and every part not yet built.

The main job runs the transmitter at typical, prints its figures and writes a spectrum plot (`build/tx_quadrants_spectrum.png`):

    make tx

The tests run the measurement's own tests and then `signoff run` on each configuration in `signoff/`:

    make test

The main job installs the Python packages first (`make deps`), as `.ci/run` does. Design runs are make targets: `make settle`, `make superposition`, `make bias`, `make cascode`, `make supply`, `make balun`, `make crossed`, `make offsets` and `make iref`. `make layout` builds the clock generator's GDS under build/ and `make layout-png` its picture. `make decoder-tb` runs the decoder's testbench and `make decoder-flow` its stock flow under build/flow. `make model-records` runs the model bench at the three corners and the model over every code, and `make datasheet` makes the datasheet's noise, harmonics and plots (`make noise`, `make harmonics`, `make plots`, `make model-records`, `make layout-png`).
