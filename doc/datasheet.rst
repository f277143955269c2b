HYDRAC datasheet
================

2 x 7-bit Cartesian I/Q RF-DAC, 433.92 MHz, SKY130 (sky130A)

1 Description
-------------

HYDRAC is the transmit IP of an industrial wireless sensor chip. It turns a
pair of 7-bit sign-magnitude codes straight into a carrier at 433.92 MHz, with
no mixer and no analog baseband, and delivers at least +6 dBm into 50 ohm
through an off-chip balun.

Two arrays of 63 unary current cells, one for I and one for Q, pull on a
shared pair of drains. Each cell has a tail of four 50 uA fingers mirrored
from iref, two data-gated nfet_01v8 switches and two nfet_g5v0d10v5 cascodes
whose gates sit on a replica line of the bias, which holds the cascode
sources near 0.4 V and the cell current within 3 % at every corner. A TSPC Johnson counter divides the 1735.68 MHz pin
clock by four into quadrature phases, a NAND multiplexer on each path swaps
the phase pairs under the path's sign bit, and NAND-plus-inverter gates form
four 25 % pulses, one a quadrant, which three-stage drivers carry inverted
along the pulse lines. In each cell one inverter on the inverted enable
powers the two switch-gate inverters on the pulse lines. Each cell conducts only inside its own
quarter of the carrier period, so the I and Q currents add as orthogonal
vectors and the output is Re{(I + jQ) exp(j w t)}. In low range one tail
finger in four conducts (-12 dB).

The decoder registers each code as 63 thermometer bits and a sign on clk_code
(108.48 MHz, the carrier divided by four). It is synthesized and routed on
sky130_fd_sc_hd. The clock generator is drawn, and every transmitter figure
below is simulated with its extracted netlist (capacitance only). The arrays,
the bias and the pulse-line drivers are schematics with estimated wire loads.

2 Pins
------

The pins of hydrac_top are listed below. Codes are sign-magnitude, bit 6 is
the sign (1 is negative), and negative zero is zero.

.. list-table::
   :header-rows: 1
   :widths: 24 12 22 42

   * - Pin
     - Direction
     - Level
     - Description
   * - clk4x
     - input
     - 0 to vdd
     - 1735.68 MHz clock, four times the carrier
   * - rst_n
     - input
     - 0 to vdd
     - Reset, active low. Clears every cell and sets full range.
   * - code_i[6:0], code_q[6:0]
     - input
     - 0 to vdd
     - I and Q codes, sampled on the rising edge of clk_code
   * - range_full
     - input
     - 0 to vdd
     - 1 for full range, 0 for low range, sampled on clk_code
   * - clk_code
     - output
     - 0 to vdd
     - 108.48 MHz code clock for the baseband
   * - iref
     - input
     - about 0.8 V
     - 50 uA reference current from the chip's bias block
   * - out_p, out_n
     - inout
     - vdd_pa plus or minus 1.0 V
     - Drains, to the balun primary
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - Core supply and ground

3 Operating conditions
----------------------

Every figure of this datasheet holds over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Core supply vdd (V)
     - 1.62
     - 1.80
     - 1.98
   * - Balun centre tap vdd_pa (V), tracks vdd
     - 1.62
     - 1.80
     - 1.98
   * - Junction temperature (C)
     - -40
     - 27
     - 85
   * - Reference current iref (uA)
     - 47.5
     - 50
     - 52.5
   * - Pin clock clk4x (MHz)
     -
     - 1735.68
     -
   * - Balun primary, differential (ohm)
     -
     - 200
     -

The balun is a lumped centre-tapped transformer with windings of Q 10 and
both sides tuned, loaded with 50 ohm (benches/balun.spice). The three locked
corners are typical (tt, 1.80 V, 27 C), slow_cold (ss, 1.62 V, -40 C,
resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, low).

4 Electrical characteristics
----------------------------

The table below gives the figures that the sign-off run of commit 85d8e21
printed (.ci/run on a fresh clone). The source column says what
each figure was simulated from: extracted (the clock generator's extracted
netlist with every other block as its schematic), schematic, model (the
real-number model with its tables from transistor runs at the same corner),
or layout (the routed decoder).

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 13 12 13

   * - Parameter
     - Limit
     - Source
     - typical
     - slow_cold
     - fast_hot
   * - Output power at full code, balun output (dBm)
     - at least 6
     - extracted
     - 7.84
     - 6.94
     - 8.14
   * - Low-range output power below full range (dB)
     - 10.5 to 13.5
     - extracted
     - 12.45
     - 12.29
     - 12.46
   * - Carrier leakage at code (0,0) (dBc)
     - at most -40
     - extracted
     - -64.7
     - -63.5
     - -64.2
   * - Image rejection, axis codes (63,0) and (0,63) (dBc)
     - at least 30
     - extracted
     - 45.9
     - 40.6
     - 53.6
   * - Image rejection at (63,0) and (0,63), worst of 8 mismatch samples (dBc)
     - at least 26 (stretch 40)
     - extracted
     - 39.0 (stretch missed)
     - 
     - 
   * - Quadrant-code carrier error (dB)
     - at most -20
     - extracted
     - -37.0
     - -33.1
     - -40.3
   * - Supply power of the transistors at full code (mW)
     - at most 50 at typical
     - extracted
     - 42.46
     - 32.58
     - 50.35
   * - Routed decoder power, typical Liberty (mW)
     - 
     - layout
     - 2.13
     - 
     - 
   * - Drain efficiency (%)
     - stretch: at least 30 at typical
     - extracted
     - 23.8, missed
     - 24.1
     - 22.3
   * - Cascode Vds - Vdsat at the drain trough (V)
     - at least 0.05 (own row)
     - extracted
     - 0.306
     - 0.278
     - 0.484
   * - Magnitude INL, codes 0 to 63 on the I axis (LSB)
     - at most 2
     - model
     - 0.859
     - 0.863
     - 0.759
   * - Magnitude DNL (LSB)
     - 
     - model
     - 0.060
     - 0.093
     - 0.061
   * - Model against transistors, (63,63) carrier (dB)
     - at most 0.5
     - model
     - 0.025
     - 0.008
     - 0.015
   * - Model against transistors, (63,63) in low range (dB)
     - at most 0.5 (own row)
     - model
     - 0.160
     - 0.050
     - 0.217
   * - Clock generator quadrature error, four sign states (deg)
     - at most 2
     - extracted
     - 0.146
     - 0.360
     - 0.145
   * - Clock generator quadrature error, worst of 8 mismatch samples (deg)
     - at most 2
     - extracted
     - 1.537
     - 
     - 
   * - Counter start-up from a supply ramp (pin-clock periods)
     - at most 8
     - extracted
     - 4.27
     - 5.85
     - 3.99
   * - Decoder testbench, mismatched outputs
     - 0
     - RTL
     - 0
     - 
     - 
   * - Decoder reset, unknown outputs
     - 0
     - RTL
     - 0
     - 
     - 
   * - Decoder route and DRC violations
     - 0
     - layout
     - 0
     - 
     - 
   * - Decoder worst setup and hold slack (ns)
     - at least 0
     - layout
     - 3.092 and 0.139, slow and fast
     - 
     -

The drain efficiency and image rejection under mismatch miss their stretch
rows, which are printed and gate nothing. The cascode margin row is the
project's own. irr_db reads 1.84 dB higher with the sign-off solver
settings than with a converged run at typical (make solver on commit
95eacca, with the NAND2 gating), and read 1.73 dB lower on the circuits of
commit 28db696. make solver was not run on the six-transistor gating.

5 Curves
--------

The spectrum at full code (63,63) below is from tx_quadrants at typical in
the sign-off run of commit 85d8e21 (python3 -m hydrac.plot, as make plots
runs it). The 3rd and 5th harmonics of the 25 % pulses stand out above the
even ones.

.. image:: hydrac_spectrum.png

The four quadrant carriers of the same run land on a square. The errors are
drawn twenty times their size.

.. image:: hydrac_constellation.png

Carrier amplitude and INL against code on the I axis, from the model at the
three corners, are shown below (python3 -m hydrac.records on the tables of
the model bench in the sign-off run of commit 85d8e21, as make model-records
runs it). The carrier per code rises with code, because each path's tails
kick their own vbias in proportion to the path's code, while the static
currents are straight to 0.0000 LSB. The Q axis has its own table, and its INL is 0.86, 0.89 and 0.76 LSB at typical, slow_cold and fast_hot. The worst distance of the whole 127 x 127 constellation from the grid of its corners is 2.36, 2.06 and 1.97 % of full scale, and a single-sideband tone of 60 codes through the same model, whose path gains and phases come from the carriers at (63,0) and (0,63), puts its image at -46.2, -40.4 and -53.6 dBc and its worst spur at -38.2, -38.5 and -39.4 dBc.

.. image:: hydrac_model_transfer.png

The clock generator layout (make layout-png) measures 55.9 um by 46.4 um.

.. image:: hydrac_clkgen_layout.png

6 Harmonics and board filtering
-------------------------------

The harmonics at the balun output at full code (63,63) and typical are listed
below (python3 -m hydrac.harmonics on the tx_quadrants waveform of the
sign-off run of commit 85d8e21).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Harmonic
     - Frequency (MHz)
     - Level (dBm)
     - Relative (dBc)
   * - 1 (carrier)
     - 433.92
     - 7.84
     - 0
   * - 2
     - 867.84
     - -48.1
     - -55.9
   * - 3
     - 1301.76
     - -11.6
     - -19.5
   * - 4
     - 1735.68
     - -51.0
     - -58.8
   * - 5
     - 2169.60
     - -20.4
     - -28.3

The two drains are driven half a period apart, so the even harmonics largely
cancel in the differential output, while the odd ones pass the balun's tuning.
A board low-pass filter between the balun and the antenna is therefore
required. For a short-range device in Europe, ETSI EN 300 220-1,
section on unwanted emissions in the spurious domain, limits transmit-mode
spurious emissions to -36 dBm up to 1 GHz (-54 dBm in the broadcast bands
47 to 74, 87.5 to 118, 174 to 230 and 470 to 790 MHz) and -30 dBm above
1 GHz. These limits were taken from secondary sources that cite the
standard, and must be checked against the edition that applies. With 6 dB of
margin, the filter must attenuate the 3rd harmonic by at least 25 dB and the
5th by at least 16 dB. A fifth-order low-pass with a cutoff near 550 MHz
does this (about 43 dB at 1.30 GHz and 67 dB at 2.17 GHz, a hand calculation
with ideal parts), and its loss at 433.92 MHz must stay below 0.9 dB for the
slow_cold output (6.94 dBm in the sign-off run of commit 85d8e21) to remain
above +6 dBm after it.

7 Noise
-------

ngspice has no periodic noise analysis, so the figures below are an estimate
from .noise at one static operating point that stands for the on-quarter of a
full-code cell, not a measurement (make noise, tx_noise at typical, the
circuits of commit d917004). It was not run again since, and the fixture,
the decoupling, the vbias strap and the cascode gate line have changed.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Estimate
   * - Output noise density at 433.92 MHz, into 50 ohm
     - -156.8 dBm/Hz
   * - Noise floor against the full-code carrier
     - -164.4 dBc/Hz
   * - Amplitude noise at 10 kHz, 100 kHz and 1 MHz offset
     - -121.0, -129.2 and -136.8 dBc/Hz

The floor comes from the tails (86 %) and the bias path (13 %, most of it the
104 ohm path resistor). Close to the carrier, the low-frequency noise of the
on current is carried up as amplitude noise, and it comes almost all from the
iref mirror and the main vbias diode, which the per-path filters (poles near
76 MHz) pass. The estimate takes the time average of the on-state density,
which holds for noise that is white over the harmonics of the switching.

8 Decoder
---------

The decoder is synthesized, placed and routed by the kit's stock OpenROAD flow
on sky130_fd_sc_hd (decoder_flow in the sign-off run of commit 85d8e21), with
the clock at 108.48 MHz, the corners ss_n40C_1v60 and ff_100C_1v95, and a
5 % derate. Its power comes from OpenSTA on the routed database at the
typical Liberty view tt_025C_1v80, with every code bit toggling at half the
clk_code edges and reset and range held. Its testbench (make decoder-tb)
drives every pair of I and Q codes in both ranges, checks the thermometer
bits, signs and range against the model's own decode, and resets the decoder
with unknown inputs.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - slow (ss_n40C_1v60)
     - fast (ff_100C_1v95)
   * - Worst setup slack, 5 % derate (ns)
     - 3.0920
     - 5.0178
   * - Worst hold slack, 5 % derate (ns)
     - 0.3514
     - 0.1392
   * - Route DRC, antenna and unrouted nets
     - 0
     -
   * - Power at tt_025C_1v80 (mW)
     - 2.13
     -

The testbench reads no mismatched output and no unknown output after reset.

9 What is not measured
----------------------

The following are not measured by any run of this project.

- The arrays, the bias and the pulse-line drivers are not drawn. They are
  simulated as schematics with estimated wire loads.
- Spurious lines at multiples of the 108.48 MHz code clock were seen between
  -47 and -70 dBm, but a 4-period and an 8-period window disagree by up to
  8 dB, so no settled level is given.
- Harmonics above the 5th are not simulated.
- The noise of iref comes from the chip's bias block and is not included.
  The close-in amplitude noise is almost all from the bias path.
- The model carries no leakage, because a -63.5 dBc leak moves full code by
  at most 0.006 dB. tx_modes measures the leak on the transistors.
- ESD, the package and the board are not simulated beyond the bond wires
  (1 nH on vdd, two of 1 nH on vss, 1 nH on each drain) and the pad
  capacitance.
- The balun's input impedance and loss were measured on the circuits of
  commit d917004 and not again.
- The cascode gate line ripples by 44 to 125 mV peak to peak at the pulse
  edges, against a 10 mV budget of the plan (doc/failures.md, item 22).
  Its effect on the carrier is inside the settled figures of section 4, and
  the ripple itself is not a row.
- Image rejection at the negative axis codes (-63,0) and (0,-63), where the
  sign multiplexers are in their sign-1 state, is not measured.
