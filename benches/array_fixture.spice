* ============================================================================
* array_fixture.spice  one array driving the balun from ideal pulses
* ============================================================================
* Included first by array_carrier and array_carrier_q, which set drive_i
* and drive_q (1 for the path that runs, 0 for the idle one), place the
* running array and the idle path's equivalent on the drains, and set the
* range and the hold staircase.

.include ../circuits/hydrac_top.spice
.include ../circuits/hydrac_array.spice
.include balun.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Holds are whole carrier periods and every code change falls on the start
* of an lo_ip pulse. The window is the last four periods of each hold.
* The pulses run with every cell off for the first 8 periods, and the first
* code turns on after them, so the first hold is 20 periods long and ends
* 12 periods after its turn-on. Turned on straight from the operating point,
* code 16 still swung by up to 0.08 dB and 0.6 deg from period to period
* 16 periods later at slow_cold, while the supply and the bias mirror
* settled from their operating point.
.param t_carrier = {1/433.92e6}
.param hold      = 8
.param t_hold    = {hold*t_carrier}
.param t_pre     = {8*t_carrier}
.param t_first   = {20*t_carrier}
.param t_edge    = 100p
.param t_lo_edge = 50p
.param iref_ua   = 50

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vvdd    vdd_src 0       {vdd}
rvdd    vdd_src vdd_pk  0.1
lvdd    vdd_pk  vdd     1n

* Core ground through two bond wires, as in the transmitter fixture
rvss1   vss     vss_w1  0.1
lvss1   vss_w1  0       1n
rvss2   vss     vss_w2  0.1
lvss2   vss_w2  0       1n

vvpa    vpa_src 0       {vdd_pa}
rvpa    vpa_src ct      0.05
cvpa    ct      0       100n

iiref   vdd     iref    {iref_ua*1u}
riref   vdd     iref    1meg

* ----------------------------------------------------------------------------
* Quarter-period pulses
* ----------------------------------------------------------------------------
* Windows as the clock generator's at sign 0: lo_ip 0 to 90 deg, lo_qn 90
* to 180, lo_in 180 to 270 and lo_qp 270 to 360. The idle path's pulses
* stay low.
.param t_lo_width = {t_carrier/4-t_lo_edge}
vlo_ip  lo_ip_src 0     pulse(0 {drive_i*vdd} 0               {t_lo_edge} {t_lo_edge} {t_lo_width} {t_carrier})
vlo_qn  lo_qn_src 0     pulse(0 {drive_q*vdd} {t_carrier/4}   {t_lo_edge} {t_lo_edge} {t_lo_width} {t_carrier})
vlo_in  lo_in_src 0     pulse(0 {drive_i*vdd} {t_carrier/2}   {t_lo_edge} {t_lo_edge} {t_lo_width} {t_carrier})
vlo_qp  lo_qp_src 0     pulse(0 {drive_q*vdd} {3*t_carrier/4} {t_lo_edge} {t_lo_edge} {t_lo_width} {t_carrier})
rlo_ip  lo_ip_src lo_ip_g 50
rlo_qn  lo_qn_src lo_qn_g 50
rlo_in  lo_in_src lo_in_g 50
rlo_qp  lo_qp_src lo_qp_g 50

xdrv_ip lo_ip_g lo_ip vdd vss hydrac_lodrv
xdrv_in lo_in_g lo_in vdd vss hydrac_lodrv
xdrv_qp lo_qp_g lo_qp vdd vss hydrac_lodrv
xdrv_qn lo_qn_g lo_qn vdd vss hydrac_lodrv

* ----------------------------------------------------------------------------
* Enables in four groups: codes 16, 32, 48 and 63
* ----------------------------------------------------------------------------
* Group 0 (16 cells) turns on after the pulses' first 8 periods and group k
* joins at the start of hold k, so hold k carries code 16 (k + 1), and 63 in
* hold 3 and after.
.subckt enable_group out level=1 first=1
.param t_join = {first > 0 ? t_first+(first-1)*t_hold : t_pre}
vedge src 0 pwl(0 0 {t_join} 0 {t_join+t_edge} {level*vdd})
redge src out 50
.ends enable_group

xgi0    gi0     enable_group level={drive_i} first=0
xgi1    gi1     enable_group level={drive_i} first=1
xgi2    gi2     enable_group level={drive_i} first=2
xgi3    gi3     enable_group level={drive_i} first=3

xgq0    gq0     enable_group level={drive_q} first=0
xgq1    gq1     enable_group level={drive_q} first=1
xgq2    gq2     enable_group level={drive_q} first=2
xgq3    gq3     enable_group level={drive_q} first=3

* ----------------------------------------------------------------------------
* Idle path
* ----------------------------------------------------------------------------
* The idle path's 63 cells are off and static: switch gates low, tails
* carrying nothing. They load the drains and their own vbias line, and
* nothing on them moves, so here they are one cell with every device 63
* times as wide, finger for finger, which keeps each finger in its model
* bin. Only the drain-side devices are kept, with the switch gates on vss
* as the off cell's gating holds them. This removes about 1,450 static
* transistors from each array deck. tests/test_array_fixture.py compares
* the devices with 63 copies of hydrac_cell's.
.subckt idle_array outp outn range vbias vcasc vdd vss
XMSP csp vss tail vss sky130_fd_pr__nfet_01v8 w=252 l=0.15 nf=63 ad=73.08 as=73.08 pd=540.54 ps=540.54
XMSN csn vss tail vss sky130_fd_pr__nfet_01v8 w=252 l=0.15 nf=63 ad=73.08 as=73.08 pd=540.54 ps=540.54
XMCP outp vcasc csp vss sky130_fd_pr__nfet_g5v0d10v5 w=2016 l=0.6 nf=252 ad=604.8 as=907.2 pd=2217.6 ps=3326.4
XMCN outn vcasc csn vss sky130_fd_pr__nfet_g5v0d10v5 w=2016 l=0.6 nf=252 ad=604.8 as=907.2 pd=2217.6 ps=3326.4
XMT0 tail vbias vss vss sky130_fd_pr__nfet_01v8 w=315 l=0.35 nf=63 ad=91.35 as=91.35 pd=666.54 ps=666.54
XMT1 f1 vbias vss vss sky130_fd_pr__nfet_01v8 w=945 l=0.35 nf=189 ad=274.05 as=274.05 pd=739.62 ps=739.62
XMR1 tail range f1 vss sky130_fd_pr__nfet_01v8 w=283.5 l=0.15 nf=189 ad=82.53 as=82.53 pd=380.52 ps=380.52
.ends idle_array

* ----------------------------------------------------------------------------
* Bias, drain lines and decoupling
* ----------------------------------------------------------------------------
xbias iref vbias_i vbias_q vcasc vdd vss hydrac_bias


rdp drain_p out_p 1
rdn drain_n out_n 1
cdp drain_p vss 390f
cdn drain_n vss 390f
cpadp out_p vss 0.5p
cpadn out_n vss 0.5p

xdecap vdd vss hydrac_decap

* ----------------------------------------------------------------------------
* Balun and load
* ----------------------------------------------------------------------------
xbalun out_p out_n ct rf balun
rload  rf 0 50
