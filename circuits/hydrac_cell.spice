* ============================================================================
* hydrac_cell.spice  unit current cell, gated switch under cascode
* ============================================================================
* Junction areas follow 0.29 um of contacted diffusion for thin oxide and
* 0.60 um for g5v0d10v5, per finger.

.subckt hydrac_cell outp outn lob_p lob_n en_b range vbias vcasc vdd vss

* ----------------------------------------------------------------------------
* Data gating, lo AND en
* ----------------------------------------------------------------------------
* The pulse lines carry inverted pulses and the enable arrives inverted, so
* one inverter on en_b is the gating supply ven, and each switch gate is an
* inverter on its pulse line powered from ven. A disabled cell has ven at
* vss: its switch gates are pulled low between pulses and float there for
* the pulse, with the pfet off.
XMVP ven en_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* The nfet only discharges ven when the cell turns off, at the code rate.
XMVN ven en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* A fast rise through ven's pfet and the driver pfet and a slow fall through
* the narrowest nfet keep the switch-gate pulse a little wider than the
* line's, also at slow_cold, where the pfets are weakest. A 0.75 um nfet
* under a 2.5 um pfet made it narrower (doc/failures.md, item 25).
XMDPP gp lob_p ven vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMDPN gp lob_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDNP gn lob_n ven vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMDNN gn lob_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Switches and cascodes
* ----------------------------------------------------------------------------
* Switch in triode at 200 uA with about 70 mV across it at slow_cold.
XMSP csp gp tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN csn gn tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cascode gate on the replica line of hydrac_bias, which sets the source near
* 0.40 V at every corner the supply allows. At 1.62 V and -40 C the line sits
* near vdd and the width holds the source above 0.35 V. l = 0.6 um keeps the
* threshold up fast, hot and at 1.62 V, where the margin is smallest. Four
* fingers halve the drain area.
XMCP outp vcasc csp vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.6 nf=4 ad=9.6 as=14.4 pd=35.2 ps=52.8
XMCN outn vcasc csn vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.6 nf=4 ad=9.6 as=14.4 pd=35.2 ps=52.8

* ----------------------------------------------------------------------------
* Tail, four fingers of 50 uA
* ----------------------------------------------------------------------------
* About 0.15 V of overdrive at 50 uA, so a finger stays saturated with the
* 0.36 V that slow_cold leaves it. Fingers 1 to 3 are one three-finger device
* behind one range switch, which keeps the low range at one finger in four
* with four transistors fewer a cell.
XMT0 tail vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT1 f1   vbias vss vss sky130_fd_pr__nfet_01v8 w=15.0 l=0.35 nf=3 ad=4.35 as=4.35 pd=11.74 ps=11.74

* Range switch, 1.5 um for each finger it carries, as the three switches
* it replaced. The low range keeps finger 0 alone (-12.04 dB).
XMR1 tail range f1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=3 ad=1.31 as=1.31 pd=6.04 ps=6.04

.ends hydrac_cell
