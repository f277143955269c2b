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

* pfet diode, two 100 uA halves. At l = 1 um the copies hold the ratio
* although their drains sit 0.4 V from the diode's, and the width keeps the
* diode node above 0.37 V at slow_cold for the cascode below.
XMPD1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPD2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6

* fourteen copies of a half, 1.4 mA into the main diode
XMPM1  vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPM2  vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPM3  vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPM4  vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPM5  vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPM6  vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPM7  vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPM8  vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPM9  vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPM10 vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPM11 vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPM12 vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPM13 vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPM14 vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6

* ----------------------------------------------------------------------------
* Main vbias diode, 28 tail-finger units at 1.4 mA
* ----------------------------------------------------------------------------
* When a code step turns the tails on, their gate charge drops and lifts
* every vbias node together. The diode's 1/gm drains that step, so the
* carrier settles with about (Cmain + 2 Cpath) / gm + R Cpath. At 28 units
* 1/gm is about 67 ohm and the step recovers with about 6 ns (bias_ac), where
* four units at 470 ohm took 28 ns. Each unit still carries 50 uA, exactly a
* tail finger, so the cell current does not move. 28 units keep the bias
* within its 3 mW budget.
* The native device is scaled with the units, so that it keeps the unit
* drains near 0.4 V, where the tails sit.
XMX  vbias vbias xd vss sky130_fd_pr__nfet_03v3_nvt w=70 l=0.6 ad=20.3 as=20.3 pd=140.58 ps=140.58
XMD1 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD2 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD3 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD4 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD5 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD6 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD7 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD8 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD9 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD10 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD11 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD12 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD13 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD14 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD15 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD16 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD17 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD18 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD19 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD20 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD21 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD22 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD23 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD24 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD25 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD26 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD27 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD28 xd vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 30 pF. The lower series resistance lets more of each path's switching
* kick through to this node, and the larger capacitor holds its ripple near
* 2 mV peak to peak and the isolation above 42 dB.
XCM  vbias vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=6

* ----------------------------------------------------------------------------
* Per-path filters, 104 ohm and 20 pF
* ----------------------------------------------------------------------------
* Each path's tails kick their own vbias twice a carrier period. The path
* capacitor alone sets that ripple (10 to 14 mV peak to peak), so it keeps
* its 20 pF. The resistor was cut from 258 ohm to 104 ohm, because it sits
* in series with 1/gm for the common-mode step. The two RC sections around
* the main node still isolate the paths by 43 to 50 dB at twice the carrier.
XRI vbias vbias_i sky130_fd_pr__res_generic_po w=2 l=4.2
XCI vbias_i vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4
XRQ vbias vbias_q sky130_fd_pr__res_generic_po w=2 l=4.2
XCQ vbias_q vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4

.ends hydrac_bias
