* ============================================================================
* hydrac_bias.spice  tail bias mirror and per-path vbias filters
* ============================================================================
* Mirror units are instanced one by one so that each draws its own mismatch.

.subckt hydrac_bias iref vbias_i vbias_q vdd vss

* ----------------------------------------------------------------------------
* iref input and times-four mirror up to 200 uA
* ----------------------------------------------------------------------------
* Long channels and the native cascodes keep the ratio within a few percent
* over the corners. The native devices hold the unit drains near 0.45 V
* whatever the pfet diode does at the other end.
XMXI  iref  iref xin vss sky130_fd_pr__nfet_03v3_nvt w=4.0 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN  xin   iref vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMC   pbias iref y   vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.6 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMU1  y     iref vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMU2  y     iref vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMU3  y     iref vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMU4  y     iref vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.6 ps=16.6

* pfet diode and its copy, two 100 uA halves each. At l = 1 um the copy
* holds the ratio although its drain sits 0.4 V from the diode's, and the
* width keeps the diode node above 0.37 V at slow_cold for the cascode below.
XMPD1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPD2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPM1 vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPM2 vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6

* ----------------------------------------------------------------------------
* Main vbias diode, four tail-finger units at 200 uA
* ----------------------------------------------------------------------------
* Four times the current of iref lowers 1/gm to about 500 ohm. The native
* device holds the unit drains near 0.4 V, where the tails sit, instead of
* at vbias, which removes most of the length-modulation error. With 50 pF on
* the three nodes vbias still recovers with about 25 ns after a step.
XMX  vbias vbias xd vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMD1 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD2 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD3 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD4 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCM  vbias vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2

* ----------------------------------------------------------------------------
* Per-path filters, 250 ohm and 20 pF
* ----------------------------------------------------------------------------
* Each path's tails kick their own vbias at every switching edge. The two
* RC sections around the decoupled main node isolate the paths by about
* 50 dB at twice the carrier, and settle in 5 ns.
XRI vbias vbias_i sky130_fd_pr__res_generic_po w=2 l=10.4
XCI vbias_i vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4
XRQ vbias vbias_q sky130_fd_pr__res_generic_po w=2 l=10.4
XCQ vbias_q vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4

.ends hydrac_bias
