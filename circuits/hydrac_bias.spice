* ============================================================================
* hydrac_bias.spice  tail bias mirror, cascode gate line and vbias filters
* ============================================================================
* Mirror units are instanced one by one so that each draws its own mismatch.

.subckt hydrac_bias iref vbias_i vbias_q vcasc vdd vss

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

* The mirror's output falls with the supply (about -3 % at 1.62 V against
* 1.8 V), because the unit drains follow pbias. A fifth of a half, 20 uA,
* is added to the diode's feed, so that the cell current is centred in its
* 3 % window over the supply range.
XMPT   vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1.0 ad=8.7 as=8.7 pd=60.6 ps=60.6

* ----------------------------------------------------------------------------
* Main vbias diode, seven cell tails at 1.4 mA
* ----------------------------------------------------------------------------
* When a code step turns the tails on, their gate charge drops and lifts
* every vbias node together. The diode's 1/gm drains that step, so the
* carrier settles with about (Cmain + 2 Cpath) / gm + R Cpath. At 28 tail
* fingers 1/gm is about 67 ohm and the step recovers with about 6 ns
* (bias_ac). Each group repeats a cell below its drain: the tail fingers,
* range switch, switch and a cascode on vcasc. The diode's tail drains then
* sit where the cells' do at every corner, within about 10 mV.
* The diode's cascodes take vcasc through a 100 ns low-pass. When a code
* step dips vcasc, vbias would otherwise rise to make up the diode's lost
* drain voltage and then relax with its own 6 ns, which drew the carrier
* down by 0.065 dB within the window after the turn-on at typical.
XRDF vcasc vcasc_dc vss sky130_fd_pr__res_high_po_0p35 l=7
XCDF vcasc_dc vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=1

XMDC1  vbias vcasc_dc dc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.6 nf=4 ad=9.6 as=14.4 pd=35.2 ps=52.8
XMDS1  dc1 vdd dt1 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDR1  dt1 vdd df1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=3 ad=1.31 as=1.31 pd=6.04 ps=6.04
XMDT1A dt1 vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDT1B df1 vbias vss vss sky130_fd_pr__nfet_01v8 w=15.0 l=0.35 nf=3 ad=4.35 as=4.35 pd=11.74 ps=11.74

XMDC2  vbias vcasc_dc dc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.6 nf=4 ad=9.6 as=14.4 pd=35.2 ps=52.8
XMDS2  dc2 vdd dt2 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDR2  dt2 vdd df2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=3 ad=1.31 as=1.31 pd=6.04 ps=6.04
XMDT2A dt2 vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDT2B df2 vbias vss vss sky130_fd_pr__nfet_01v8 w=15.0 l=0.35 nf=3 ad=4.35 as=4.35 pd=11.74 ps=11.74

XMDC3  vbias vcasc_dc dc3 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.6 nf=4 ad=9.6 as=14.4 pd=35.2 ps=52.8
XMDS3  dc3 vdd dt3 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDR3  dt3 vdd df3 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=3 ad=1.31 as=1.31 pd=6.04 ps=6.04
XMDT3A dt3 vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDT3B df3 vbias vss vss sky130_fd_pr__nfet_01v8 w=15.0 l=0.35 nf=3 ad=4.35 as=4.35 pd=11.74 ps=11.74

XMDC4  vbias vcasc_dc dc4 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.6 nf=4 ad=9.6 as=14.4 pd=35.2 ps=52.8
XMDS4  dc4 vdd dt4 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDR4  dt4 vdd df4 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=3 ad=1.31 as=1.31 pd=6.04 ps=6.04
XMDT4A dt4 vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDT4B df4 vbias vss vss sky130_fd_pr__nfet_01v8 w=15.0 l=0.35 nf=3 ad=4.35 as=4.35 pd=11.74 ps=11.74

XMDC5  vbias vcasc_dc dc5 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.6 nf=4 ad=9.6 as=14.4 pd=35.2 ps=52.8
XMDS5  dc5 vdd dt5 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDR5  dt5 vdd df5 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=3 ad=1.31 as=1.31 pd=6.04 ps=6.04
XMDT5A dt5 vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDT5B df5 vbias vss vss sky130_fd_pr__nfet_01v8 w=15.0 l=0.35 nf=3 ad=4.35 as=4.35 pd=11.74 ps=11.74

XMDC6  vbias vcasc_dc dc6 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.6 nf=4 ad=9.6 as=14.4 pd=35.2 ps=52.8
XMDS6  dc6 vdd dt6 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDR6  dt6 vdd df6 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=3 ad=1.31 as=1.31 pd=6.04 ps=6.04
XMDT6A dt6 vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDT6B df6 vbias vss vss sky130_fd_pr__nfet_01v8 w=15.0 l=0.35 nf=3 ad=4.35 as=4.35 pd=11.74 ps=11.74

XMDC7  vbias vcasc_dc dc7 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.6 nf=4 ad=9.6 as=14.4 pd=35.2 ps=52.8
XMDS7  dc7 vdd dt7 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDR7  dt7 vdd df7 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=3 ad=1.31 as=1.31 pd=6.04 ps=6.04
XMDT7A dt7 vbias vss vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDT7B df7 vbias vss vss sky130_fd_pr__nfet_01v8 w=15.0 l=0.35 nf=3 ad=4.35 as=4.35 pd=11.74 ps=11.74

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

* ----------------------------------------------------------------------------
* Cascode gate line, seven replica cascodes at 1.4 mA
* ----------------------------------------------------------------------------
* The line is the replicas' own gate, so no loop is added. Each replica is a
* cell cascode at the cell's 200 uA, so the cells' cascode sources sit at
* the replicas' (0.41 V at typical, 0.39 V at fast_hot). The replica stack
* is low impedance at DC and at the code rate (130 to 150 ohm).
* At 1.62 V and -40 C the stack asks for more than vdd, the feed leaves
* saturation and the line sits within 30 mV of vdd, where the cells' sources
* stay above 0.35 V.

* feed, fourteen copies of a half
XMPV1   vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPV2   vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPV3   vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPV4   vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPV5   vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPV6   vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPV7   vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPV8   vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPV9   vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPV10  vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPV11  vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPV12  vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPV13  vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMPV14  vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6

* replicas, one cell cascode each
XMRC1 vcasc vcasc rs vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.6 nf=4 ad=9.6 as=14.4 pd=35.2 ps=52.8
XMRC2 vcasc vcasc rs vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.6 nf=4 ad=9.6 as=14.4 pd=35.2 ps=52.8
XMRC3 vcasc vcasc rs vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.6 nf=4 ad=9.6 as=14.4 pd=35.2 ps=52.8
XMRC4 vcasc vcasc rs vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.6 nf=4 ad=9.6 as=14.4 pd=35.2 ps=52.8
XMRC5 vcasc vcasc rs vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.6 nf=4 ad=9.6 as=14.4 pd=35.2 ps=52.8
XMRC6 vcasc vcasc rs vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.6 nf=4 ad=9.6 as=14.4 pd=35.2 ps=52.8
XMRC7 vcasc vcasc rs vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.6 nf=4 ad=9.6 as=14.4 pd=35.2 ps=52.8

* The shunt takes the replicas' current at rs. Its gate sits 0.13 V above
* its drain (100 uA in 1.3 kohm), which keeps rs near 0.44 V at typical at
* the shunt's 1/gm, where a plain resistor would add 300 ohm to the line.
* rs follows the thin-oxide threshold. It is higher slow and cold, where the
* feed clamps the line anyway, and lower fast and hot, where the margin at
* 1.62 V is smallest.
XMPS   rg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1.0 ad=43.5 as=43.5 pd=300.6 ps=300.6
XRS    rg rs vss sky130_fd_pr__res_high_po_0p35 l=0.45
XMSH   rs rg vss vss sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=174 as=174 pd=1234.8 ps=1234.8

* 20 pF against 150 ohm, about 3 ns with the cells' gates. At 30 pF the
* slower recovery turned (-63,-63) at slow_cold by 0.30 deg within its window.
* More capacitance would cut the ripple at four times the carrier but slow
* every code step.
XCC  vcasc vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4

.ends hydrac_bias
