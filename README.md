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

The clock generator divides the pin clock by four in a TSPC Johnson counter whose four phases come from rising edges of the one clock. A NAND multiplexer on each path swaps its phase pairs under the path's sign bit, and NAND-plus-inverter gates form the four 25 % pulses. A pulse rises on one counter stage and falls on the other.

Each unit cell holds a tail of four 50 uA fingers mirrored from iref, two data-gated nfet_01v8 switches (lo AND en) and two nfet_g5v0d10v5 cascodes whose gates sit at vdd. The low range keeps one finger in four (-12.04 dB). Each path takes its bias through its own kit resistor and MIM capacitor, so the switching kicks of one path do not reach the other. The thermometer decoder (`rtl/hydrac_decoder.sv`) registers the codes on clk_code, the carrier divided by four. In the transmitter benches it runs as RTL in Icarus through ngspice's d_cosim, and each of its outputs reaches the cells through a sky130_fd_sc_hd buffer.

The blocks and their files are listed below.

| Block | File | Contents |
|---|---|---|
| hydrac_clkgen | circuits/clkgen/hydrac_clkgen.spice | clock buffer, TSPC counter, sign muxes, 25 % gates, clk_code divider |
| hydrac_lodrv | circuits/hydrac_lodrv.spice | pulse-line driver, one per line |
| hydrac_bias | circuits/hydrac_bias.spice | iref mirror, per-path vbias filters |
| hydrac_cell | circuits/hydrac_cell.spice | tail, range fingers, gated switches, cascodes |
| hydrac_array | circuits/hydrac_array.spice | 63 cells, enable and range buffers, wire loads |
| hydrac_top | circuits/hydrac_top.spice | all blocks, drain lines, pads, supply decoupling |
| decoder | rtl/hydrac_decoder.sv, circuits/hydrac_decoder_cosim.spice | decoder RTL and its d_cosim wrapper |
| balun | benches/balun.spice | lumped balun fixture, windings of Q 10, both sides tuned |
| measurement | hydrac/ | coherent carrier DFT and the RF figures, in Python |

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

The figures below come from the schematic (every block as transistors, estimated wire loads, the decoder as RTL), simulated by `signoff sim signoff/hydrac.toml BENCH --corner typical` on commit f676ea9, whose decks held reset for 20 ns instead of the present 5 ns. No block is drawn yet, so no figure comes from an extracted layout, and the model is not built yet. The figures at slow_cold and fast_hot, and the mismatch samples, are in the log of the whole sign-off run that CI makes.

| Row | Figure | Limit | Typical | Source |
|---|---|---|---|---|
| pout_full | tx_quadrants.pout_dbm | at least 6 dBm | 8.69 dBm | schematic |
| supply_power | tx_quadrants.supply_mw | at most 50 mW | 39.4 mW | schematic |
| function_typical, function | tx_quadrants.quad_error_db | at most -20 dB | -39.0 dB | schematic |
| drain_efficiency (stretch) | tx_quadrants.drain_eff_pct | at least 30 % | 26.1 %, missed | schematic |
| image_rejection | tx_axes.irr_db | at least 30 dBc | 51.0 dBc | schematic |
| (information) | tx_axes.gain_imbalance_db, phase_imbalance_deg | | -0.020 dB, 0.30 deg | schematic |
| (information) | tx_axes.superposition_db | | 0.20 dB | schematic |
| low_range_drop | tx_modes.low_drop_db | 10.5 to 13.5 dB | 12.51 dB | schematic |
| carrier_leakage | tx_modes.leakage_dbc | at most -40 dBc | -72.4 dBc | schematic |
| array_inl (own row) | array_codes.array_inl_lsb | at most 0.5 LSB | 0.0001 LSB | schematic, no mismatch |

The design runs below are make targets. Each was run once at the corner given, on the same commit.

| Run | Corner | Figures |
|---|---|---|
| make balun (balun_ac) | typical | Zin 199.1 - j2.7 ohm at 433.92 MHz with the core's drains, balun loss 0.70 dB |
| make supply (supply_ac) | typical | peak supply impedance 5.91 ohm at 628 MHz (limit 6.3 ohm) |
| make cascode (cascode_op) | slow_cold | cascode source 0.428 V (limit at least 0.35 V), cell 191 uA |
| make cascode (cascode_op) | fast_hot | cascode Vds - Vdsat 0.051 V at a 0.85 V trough, cell 221 uA |
| array_codes | typical, slow_cold, fast_hot | full scale 13.21, 12.11 and 13.99 mA; INL and DNL 0.0001 LSB |
| clkgen_tb | typical | pulse widths 576 to 578 ps (25 %), quadrature error 0.07 deg in every sign state |
| clkgen_tb, fclk = 2.26 GHz | slow_cold | counter divides correctly, quadrature error 0.12 deg |
| make offsets (tx_modes, four code leads) | typical | not run yet, listed in signoff/pending |
| make iref (iref at 47.5 and 52.5 uA) | slow_cold, fast_hot | not run yet, listed in signoff/pending |

The spectrum of the main job (`make tx`) at (63,63) shows the carrier at 8.8 dBm, the third harmonic 20 dB below it and every other product more than 40 dB below it.

## 4 Budgets

The budgets of the architecture are compared below with what was measured. The CPU figures were taken with six to eight ngspice runs sharing the machine's eight cores, so they read high.

| Quantity | Budget | Measured | Run |
|---|---|---|---|
| CPU seconds per simulated ns, tx_quadrants | 10 min a deck | 14.3 s/ns at typical, 11.4 s/ns at slow_cold (139 ns of simulated time, 33 and 26 min) | signoff sim, commit f676ea9 |
| Transistors in a transmitter deck | about 4,100 | 3,781 (clock generator 239, arrays 2 x 1,751) | counted from the netlist of that run |
| Memory of one ngspice run | | 2.9 GB | same run |
| Whole sign-off run | 45 min on 8 cores | not yet measured | |
| Supply power at typical | 40 mW | 39.4 mW | tx_quadrants |
| Drain swing at fast_hot | at most 0.85 V a side | cell current 221 uA, about 0.9 V a side | cascode_op, array_codes |

A transmitter deck overruns its budget of 10 minutes by a factor of two to three. The decks now hold reset for 5 ns, which takes 18 ns off every deck, and run ngspice with KLU, device bypass and a relative tolerance of 2e-3.

## 5 Use

The project needs the machine's ngspice 45 (with d_cosim and KLU), Icarus Verilog 13, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and matplotlib, and the sign-off tool `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`, which holds every figure not yet met and every part not yet built.

The main job runs the transmitter at typical, prints its figures and writes a spectrum plot (`build/tx_quadrants_spectrum.png`):

    make tx

The tests run the measurement's own tests and then `signoff run` on each configuration in `signoff/`:

    make test

Design runs are make targets: `make balun`, `make supply`, `make cascode`, `make offsets` and `make iref`.
