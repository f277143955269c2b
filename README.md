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

Each unit cell holds a tail of four 50 uA fingers mirrored from iref, two data-gated nfet_01v8 switches (lo AND en) and two nfet_g5v0d10v5 cascodes whose gates sit at vdd. Fingers 1 to 3 are one three-finger device behind one range switch, so the low range keeps one finger in four (-12.04 dB). The bias mirrors iref into a main diode of 28 tail-finger units at 1.4 mA, whose low 1/gm lets the common charge step of a code change recover in about 6 ns. Each path then takes its bias through its own 104 ohm kit resistor and 20 pF MIM capacitor, which isolate the paths by 43 to 50 dB at twice the carrier. The thermometer decoder (`rtl/hydrac_decoder.sv`) registers the codes on clk_code, the carrier divided by four. In the transmitter benches it runs as RTL in Icarus through ngspice's d_cosim, and each of its outputs reaches the cells through a sky130_fd_sc_hd buffer.

The blocks and their files are listed below.

| Block | File | Contents |
|---|---|---|
| hydrac_clkgen | circuits/clkgen/hydrac_clkgen.spice, layout/hydrac_clkgen.py | clock buffer, TSPC counter, sign muxes, 25 % gates, clk_code divider; layout script |
| hydrac_lodrv | circuits/hydrac_lodrv.spice | pulse-line driver, one per line |
| hydrac_bias | circuits/hydrac_bias.spice | iref mirror, main vbias diode, per-path vbias filters |
| hydrac_cell | circuits/hydrac_cell.spice | tail, range finger, gated switches, cascodes |
| hydrac_array | circuits/hydrac_array.spice | 63 cells, enable and range buffers, wire loads |
| hydrac_top | circuits/hydrac_top.spice | all blocks, drain lines, pads, supply decoupling |
| decoder | rtl/hydrac_decoder.sv, circuits/hydrac_decoder_cosim.spice | decoder RTL and its d_cosim wrapper |
| balun | benches/balun.spice | lumped balun fixture, windings of Q 10, both sides tuned |
| measurement | hydrac/ | coherent carrier DFT, the RF figures and the settling record, in Python |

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

The figures below come from the schematic: every block as transistors with estimated wire loads, and the decoder as RTL. They were printed by the whole `signoff run` of commit 8bf406a that `.ci/run` made on this machine. No block is drawn yet, so no figure comes from an extracted layout, and the model is not built yet.

| Row | Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| pout_full | tx_quadrants.pout_dbm | at least 6 dBm | 8.68 | 7.73 | 9.38 |
| supply_power | tx_quadrants.supply_mw | at most 50 mW at typical | 39.4 | 31.3 | 48.7 |
| function_typical, function | tx_quadrants.quad_error_db | at most -20 dB | -38.8 | -38.9 | -38.0 |
| drain_efficiency (stretch) | tx_quadrants.drain_eff_pct | at least 30 % at typical | 26.1, missed | 26.4 | 25.0 |
| low_range_drop | tx_modes.low_drop_db | 10.5 to 13.5 dB | 12.52 | 12.39 | 12.50 |
| carrier_leakage | tx_modes.leakage_dbc | at most -40 dBc | -85.6 | -76.3 | -80.5 |
| image_rejection | tx_axes.irr_db | at least 30 dBc | 51.6 | 53.7 | 56.3 |
| (information) | tx_axes.gain_imbalance_db | | -0.018 | -0.035 | -0.026 |
| (information) | tx_axes.phase_imbalance_deg | | 0.28 | 0.05 | 0.04 |
| (information) | tx_axes.superposition_db | | 0.20 | 0.19 | 0.28 |
| image_rejection_mismatch | tx_axes.irr_db, worst of 8 samples | at least 26 dBc | 44.3 (8 samples from 44.3 to 53.0) | | |
| image_rejection_mismatch_stretch | same, stretch | at least 40 dBc | 44.3, met | | |
| array_inl (own row) | array_codes.array_inl_lsb | at most 0.5 LSB | 0.0001 | 0.0001 | 0.0001 |

The design runs below are make targets, each run once at the corner given.

| Run | Corner | Figures |
|---|---|---|
| make balun (balun_ac) | typical | Zin 199.1 - j2.7 ohm at 433.92 MHz with the core's drains, balun loss 0.70 dB |
| make supply (supply_ac) | typical | peak supply impedance 5.91 ohm at 628 MHz (limit 6.3 ohm) |
| make cascode (cascode_op) | slow_cold | cascode source 0.428 V (limit at least 0.35 V), cell 191 uA |
| make cascode (cascode_op) | fast_hot | cascode Vds - Vdsat 0.051 V at a 0.85 V trough, cell 221 uA |
| clkgen_tb | typical | pulse widths 576 to 578 ps (25 %), quadrature error 0.07 deg in every sign state |
| clkgen_tb, fclk = 2.26 GHz | slow_cold | counter divides correctly, quadrature error 0.12 deg |
| make offsets (tx_modes with the code edge 0.125, 0.375, 0.625 and 0.875 of a clk_code period before capture) | typical | low_drop_db 12.521, 12.517, 12.531 and 12.531 dB; full-range carrier 8.851, 8.854, 8.845 and 8.856 dBm; all within 0.02 dB. The first two captured at the first clk_code edge after reset (commit ffdf340), the last two at the second (the present target), because a lead of 0.625 or more fell inside reset at the first edge. |
| make iref, iref 47.5 uA | slow_cold | pout 7.37 dBm, quadrant error -37.7 dB |
| make iref, iref 52.5 uA | fast_hot | pout 9.64 dBm, quadrant error -37.0 dB, supply 50.0 mW |

The runs of balun_ac, supply_ac, cascode_op and clkgen_tb were made on commit f676ea9, the others on commit 8bf406a or later, whose decks are the same but for comments.

The spectrum that the main job (`make tx`) wrote from its run on commit f676ea9 shows, at (63,63), the carrier at 8.8 dBm, the third harmonic 20 dB below it and every other product more than 40 dB below it.

## 4 Budgets

The budgets of the architecture are compared below with what was measured. The CPU figures come from the same sign-off run, in which seven ngspice runs shared the machine's eight cores, so they read somewhat high.

| Quantity | Budget | Measured | Run |
|---|---|---|---|
| CPU per simulated ns, tx_quadrants | 10 min a deck | 15.1 s/ns at typical and 12.9 s/ns at slow_cold, 30 and 26 min for 121 ns | signoff run, commit 8bf406a |
| Transistors in a transmitter deck | about 4,100 | 3,781 (clock generator 239, arrays 2 x 1,751) | counted from the netlist of that run |
| Memory of one ngspice run | | 2.85 GB | same run |
| Whole sign-off run | 45 min on 8 cores, 200 CPU min | 127 min and 535 CPU min, with `-j 5` and two or three other ngspice runs on the machine | same run |
| Supply power at typical | 40 mW | 39.4 mW | tx_quadrants |
| Drain swing at fast_hot | at most 0.85 V a side | cell current 221 uA, about 0.9 V a side | cascode_op, array_codes |

A transmitter deck overruns its budget of 10 minutes by a factor of two to three, and the whole run overruns its budget too. The decks hold reset for 5 ns and run ngspice with KLU, device bypass and a relative tolerance of 2e-3. A relative tolerance of 3e-3 took a further 21 % off tx_axes at typical but moved its image rejection from 51.6 to 53.9 dBc, so it was not taken.

## 5 Use

The project needs the machine's ngspice 45 (with d_cosim and KLU), Icarus Verilog 13, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and matplotlib, and the sign-off tool `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`, which holds every figure not yet met and every part not yet built.

The main job runs the transmitter at typical, prints its figures and writes a spectrum plot (`build/tx_quadrants_spectrum.png`):

    make tx

The tests run the measurement's own tests and then `signoff run` on each configuration in `signoff/`:

    make test

Design runs are make targets: `make balun`, `make supply`, `make cascode`, `make offsets` and `make iref`.
