* ============================================================================
* hydrac_cell.spice  unit current cell, gated switch under cascode
* ============================================================================
* Junction areas follow 0.29 um of contacted diffusion for thin oxide and
* 0.60 um for g5v0d10v5, per finger.

.subckt hydrac_cell outp outn lo_p lo_n en range vbias vcasc vdd vss

* ----------------------------------------------------------------------------
* Data gating, lo AND en
* ----------------------------------------------------------------------------
* Minimum-length gates keep the pulse edges near 40 ps into one switch gate.
XMGPP1 gpb lo_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGPP2 gpb en   vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGPN1 gpb lo_p gpm vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGPN2 gpm en   vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIPP  gp  gpb  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMIPN  gp  gpb  vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08

XMGNP1 gnb lo_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGNP2 gnb en   vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGNN1 gnb lo_n gnm vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGNN2 gnm en   vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINP  gn  gnb  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMINN  gn  gnb  vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08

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
