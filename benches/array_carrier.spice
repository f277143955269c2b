* array_carrier  carrier of the I array at a few codes
* ============================================================================
* array_carrier.spice  carrier of the I array at a few codes
* ============================================================================
* The I array drives the balun from its own pulse-line drivers, which take
* 25 % pulses from 50 ohm sources in place of the clock generator. The Q
* array sits idle on the same drains, so that the drains see their full
* load. The figures come from python3 -m hydrac.model on the waveform.
.include ../circuits/hydrac_top.spice
.include ../circuits/hydrac_array.spice
.include balun.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Holds are whole carrier periods and every code change falls on the start
* of an lo_ip pulse. The window is the last four periods of each hold.
.param t_carrier = {1/433.92e6}
.param hold      = 8
.param t_hold    = {hold*t_carrier}
.param t_edge    = 100p
.param t_lo_edge = 50p
.param iref_ua   = 50
.param holds     = 2
.param t_stop    = {holds*t_hold}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vvdd    vdd_src 0       {vdd}
rvdd    vdd_src vdd_pk  0.1
lvdd    vdd_pk  vdd     1n

vvpa    vpa_src 0       {vdd_pa}
rvpa    vpa_src ct      0.05
cvpa    ct      0       100n

iiref   vdd     iref    {iref_ua*1u}
riref   vdd     iref    1meg

* ----------------------------------------------------------------------------
* Quarter-period pulses
* ----------------------------------------------------------------------------
* lo_ip fires from 0 to 90 deg and lo_in from 180 to 270 deg. The Q lines
* stay low.
vlo_ip  lo_ip_src 0     pulse(0 {vdd} 0 {t_lo_edge} {t_lo_edge} {t_carrier/4-t_lo_edge} {t_carrier})
vlo_in  lo_in_src 0     pulse(0 {vdd} {t_carrier/2} {t_lo_edge} {t_lo_edge} {t_carrier/4-t_lo_edge} {t_carrier})
rlo_ip  lo_ip_src lo_ip_g 50
rlo_in  lo_in_src lo_in_g 50
rlo_q   0       lo_q_g  50

xdrv_ip lo_ip_g lo_ip vdd 0 hydrac_lodrv
xdrv_in lo_in_g lo_in vdd 0 hydrac_lodrv
xdrv_qp lo_q_g  lo_qp vdd 0 hydrac_lodrv
xdrv_qn lo_q_g  lo_qn vdd 0 hydrac_lodrv

* ----------------------------------------------------------------------------
* Code 32, then 63, in full range
* ----------------------------------------------------------------------------
* Rows 0 and 1 (32 cells) are on from the start. The staircase on node
* step counts the holds, so that the measurement finds them in the
* waveform itself.
.subckt hold_edge out first=1
vedge src 0 pwl(0 0 {first*t_hold} 0 {first*t_hold+t_edge} {vdd})
redge src out 50
.ends hold_edge

vlow    low_src 0       {vdd}
rlow    low_src low     50
xhigh   high    hold_edge first=1
vrange  range   0       {vdd}

vstep   step    0       pwl(0 0 {t_hold} 0 {t_hold+t_edge} 1)

* ----------------------------------------------------------------------------
* Bias, arrays, drain lines and decoupling
* ----------------------------------------------------------------------------
xbias iref vbias_i vbias_q vcasc vdd 0 hydrac_bias

xarr_i drain_p drain_n lo_ip lo_in range vbias_i vcasc
+ low  low  low  low  low  low  low  low  low  low  low  low  low  low  low  low
+ low  low  low  low  low  low  low  low  low  low  low  low  low  low  low  low
+ high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high
+ vdd 0 hydrac_array
xarr_q drain_p drain_n lo_qp lo_qn range vbias_q vcasc
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 hydrac_array

rdp drain_p out_p 1
rdn drain_n out_n 1
cdp drain_p 0 390f
cdn drain_n 0 390f
cpadp out_p 0 0.5p
cpadn out_n 0 0.5p

xdecap vdd 0 hydrac_decap

* ----------------------------------------------------------------------------
* Balun and load
* ----------------------------------------------------------------------------
xbalun out_p out_n ct rf balun
rload  rf 0 50

* ----------------------------------------------------------------------------
* Run and waveform
* ----------------------------------------------------------------------------
.tran 50p {t_stop}
.control
set wr_singlescale
set wr_vecnames
save rf step vdd_src
run
wrdata array_carrier.txt rf step
rusage totiter traniter tranpoints trantime
quit
.endc
.end
