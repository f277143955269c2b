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

RESULTS_TABLE

## 4 Budgets

BUDGET_TABLE

## 5 Use

The project needs the machine's ngspice 45 (with d_cosim and KLU), Icarus Verilog 13, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and matplotlib, and the sign-off tool `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`, which holds every figure not yet met and every part not yet built.

The main job runs the transmitter at typical, prints its figures and writes a spectrum plot (`build/tx_quadrants_spectrum.png`):

    make tx

The tests run the measurement's own tests and then `signoff run` on each configuration in `signoff/`:

    make test

Design runs are make targets: `make balun`, `make supply`, `make cascode`, `make offsets` and `make iref`.
