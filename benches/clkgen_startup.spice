HYDRAC clock generator start-up from a supply ramp
* ============================================================================
* clkgen_startup.spice  Periods from supply ramp to correct division
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* Every supply ramps from zero while the pin clock runs, and no node is set,
* so the counter starts in whatever state the ramp leaves it. Counting
* starts when the supply reaches 90 %, and the run lasts 32 clock periods
* after that, so that a line that divides from the 8th period on still
* starts six pulses.
.param fclk   = 1735.68e6
.param tclk   = {1/fclk}
.param tlo    = {4*tclk}
.param t0     = 0.3n
.param tramp  = 2n
.param t90    = {t0+0.9*tramp}
.param tstop  = {t90+32*tclk}
.param vmid   = {vdd/2}

.func period(x) {x-tlo*floor(x/tlo)}
.func steady(x) {abs(x-tlo)<0.05*tlo}
.func lag(x, n) {abs(period(x)-n*tclk)<0.2*tclk}

* ----------------------------------------------------------------------------
* Bench cells
* ----------------------------------------------------------------------------

* sign bit buffer
.subckt sign_buffer in out vdd vss
XMP1 mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMN1 mid  in   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2 out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XMN2 out  mid  vss  vss  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends sign_buffer

* Pulse line, 650 um in five RC sections, ending in the switch-gate drivers
* of 63 enabled unit cells. The line carries the pulse inverted, so every
* measure below reads a pulse from its fall to its rise: r_ names its leading edge.
.subckt pulse_line in far vdd vss
R1   in   n1   13
C1   n1   vss  26f
R2   n1   n2   13
C2   n2   vss  26f
R3   n2   n3   13
C3   n3   vss  26f
R4   n3   n4   13
C4   n4   vss  26f
R5   n4   far  13
C5   far  vss  26f
XMP1 y    far  vdd  vdd  sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 m=63
XMN1 y    far  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42 m=63
.ends pulse_line

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------

Vclkgen  vdd_clk  0  pwl(0 0 {t0} 0 {t0+tramp} {vdd})
Vdrv     vdd_drv  0  pwl(0 0 {t0} 0 {t0+tramp} {vdd})
Vbench   vdd_tb   0  pwl(0 0 {t0} 0 {t0+tramp} {vdd})

* The pin clock runs from the start at its full swing, as an outside
* oscillator does while the chip's supply comes up.
Vclk  clk_src  0      pulse(0 {vdd} {t0-25p} 50p 50p {tclk/2-50p} {tclk})
Rclk  clk_src  clk4x  50

* signs (0,0)
Vsi  sign_i_in  0  0
Vsq  sign_q_in  0  0
XSI  sign_i_in  sign_i  vdd_tb  0  sign_buffer
XSQ  sign_q_in  sign_q  vdd_tb  0  sign_buffer

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------

XCLK  clk4x sign_i sign_q lo_ip lo_in lo_qp lo_qn clk_code vdd_clk 0 hydrac_clkgen
Ccode clk_code 0 20f

XDIP  lo_ip   drv_ip  vdd_drv  0  hydrac_lodrv
XDIN  lo_in   drv_in  vdd_drv  0  hydrac_lodrv
XDQP  lo_qp   drv_qp  vdd_drv  0  hydrac_lodrv
XDQN  lo_qn   drv_qn  vdd_drv  0  hydrac_lodrv

XLIP  drv_ip  far_ip  vdd_tb   0  pulse_line
XLIN  drv_in  far_in  vdd_tb   0  pulse_line
XLQP  drv_qp  far_qp  vdd_tb   0  pulse_line
XLQN  drv_qn  far_qn  vdd_tb   0  pulse_line

.tran 5p {tstop}

* ----------------------------------------------------------------------------
* Pulse leading edges at the far ends after the supply reaches 90 %
* ----------------------------------------------------------------------------

.meas tran r_ip_1 when v(far_ip)=vmid fall=1 td=t90
.meas tran r_ip_2 when v(far_ip)=vmid fall=2 td=t90
.meas tran r_ip_3 when v(far_ip)=vmid fall=3 td=t90
.meas tran r_ip_4 when v(far_ip)=vmid fall=4 td=t90
.meas tran r_ip_5 when v(far_ip)=vmid fall=5 td=t90
.meas tran r_ip_6 when v(far_ip)=vmid fall=6 td=t90

.meas tran r_qn_1 when v(far_qn)=vmid fall=1 td=t90
.meas tran r_qn_2 when v(far_qn)=vmid fall=2 td=t90
.meas tran r_qn_3 when v(far_qn)=vmid fall=3 td=t90
.meas tran r_qn_4 when v(far_qn)=vmid fall=4 td=t90
.meas tran r_qn_5 when v(far_qn)=vmid fall=5 td=t90
.meas tran r_qn_6 when v(far_qn)=vmid fall=6 td=t90

.meas tran r_in_1 when v(far_in)=vmid fall=1 td=t90
.meas tran r_in_2 when v(far_in)=vmid fall=2 td=t90
.meas tran r_in_3 when v(far_in)=vmid fall=3 td=t90
.meas tran r_in_4 when v(far_in)=vmid fall=4 td=t90
.meas tran r_in_5 when v(far_in)=vmid fall=5 td=t90
.meas tran r_in_6 when v(far_in)=vmid fall=6 td=t90

.meas tran r_qp_1 when v(far_qp)=vmid fall=1 td=t90
.meas tran r_qp_2 when v(far_qp)=vmid fall=2 td=t90
.meas tran r_qp_3 when v(far_qp)=vmid fall=3 td=t90
.meas tran r_qp_4 when v(far_qp)=vmid fall=4 td=t90
.meas tran r_qp_5 when v(far_qp)=vmid fall=5 td=t90
.meas tran r_qp_6 when v(far_qp)=vmid fall=6 td=t90

* ----------------------------------------------------------------------------
* Start of division on each line
* ----------------------------------------------------------------------------

* A line divides from its pulse m on when every later pulse of the run
* follows one carrier period after the one before. A runt or a skipped
* pulse breaks the chain, and a line that never settles takes the end of
* the run. ngspice expands only the first call of a .func in an expression,
* so each interval is its own measure.
.meas tran k_ip_1 param='steady(r_ip_2-r_ip_1)'
.meas tran k_ip_2 param='steady(r_ip_3-r_ip_2)'
.meas tran k_ip_3 param='steady(r_ip_4-r_ip_3)'
.meas tran k_ip_4 param='steady(r_ip_5-r_ip_4)'
.meas tran k_ip_5 param='steady(r_ip_6-r_ip_5)'
.meas tran g_ip_4 param='k_ip_4 && k_ip_5'
.meas tran g_ip_3 param='g_ip_4 && k_ip_3'
.meas tran g_ip_2 param='g_ip_3 && k_ip_2'
.meas tran g_ip_1 param='g_ip_2 && k_ip_1'
.meas tran s_ip param='g_ip_1 ? r_ip_1 : g_ip_2 ? r_ip_2 : g_ip_3 ? r_ip_3 : g_ip_4 ? r_ip_4 : tstop'

.meas tran k_qn_1 param='steady(r_qn_2-r_qn_1)'
.meas tran k_qn_2 param='steady(r_qn_3-r_qn_2)'
.meas tran k_qn_3 param='steady(r_qn_4-r_qn_3)'
.meas tran k_qn_4 param='steady(r_qn_5-r_qn_4)'
.meas tran k_qn_5 param='steady(r_qn_6-r_qn_5)'
.meas tran g_qn_4 param='k_qn_4 && k_qn_5'
.meas tran g_qn_3 param='g_qn_4 && k_qn_3'
.meas tran g_qn_2 param='g_qn_3 && k_qn_2'
.meas tran g_qn_1 param='g_qn_2 && k_qn_1'
.meas tran s_qn param='g_qn_1 ? r_qn_1 : g_qn_2 ? r_qn_2 : g_qn_3 ? r_qn_3 : g_qn_4 ? r_qn_4 : tstop'

.meas tran k_in_1 param='steady(r_in_2-r_in_1)'
.meas tran k_in_2 param='steady(r_in_3-r_in_2)'
.meas tran k_in_3 param='steady(r_in_4-r_in_3)'
.meas tran k_in_4 param='steady(r_in_5-r_in_4)'
.meas tran k_in_5 param='steady(r_in_6-r_in_5)'
.meas tran g_in_4 param='k_in_4 && k_in_5'
.meas tran g_in_3 param='g_in_4 && k_in_3'
.meas tran g_in_2 param='g_in_3 && k_in_2'
.meas tran g_in_1 param='g_in_2 && k_in_1'
.meas tran s_in param='g_in_1 ? r_in_1 : g_in_2 ? r_in_2 : g_in_3 ? r_in_3 : g_in_4 ? r_in_4 : tstop'

.meas tran k_qp_1 param='steady(r_qp_2-r_qp_1)'
.meas tran k_qp_2 param='steady(r_qp_3-r_qp_2)'
.meas tran k_qp_3 param='steady(r_qp_4-r_qp_3)'
.meas tran k_qp_4 param='steady(r_qp_5-r_qp_4)'
.meas tran k_qp_5 param='steady(r_qp_6-r_qp_5)'
.meas tran g_qp_4 param='k_qp_4 && k_qp_5'
.meas tran g_qp_3 param='g_qp_4 && k_qp_3'
.meas tran g_qp_2 param='g_qp_3 && k_qp_2'
.meas tran g_qp_1 param='g_qp_2 && k_qp_1'
.meas tran s_qp param='g_qp_1 ? r_qp_1 : g_qp_2 ? r_qp_2 : g_qp_3 ? r_qp_3 : g_qp_4 ? r_qp_4 : tstop'

* ----------------------------------------------------------------------------
* Phase order and figure
* ----------------------------------------------------------------------------

* At signs (0,0) lo_qn follows lo_ip by one clock period, lo_in by two and
* lo_qp by three, as ph90, ph180 and ph270 follow ph0. The last leading
* edges of the run are compared.
.meas tran lag_qn param='lag(r_qn_6-r_ip_6,1)'
.meas tran lag_in param='lag(r_in_6-r_ip_6,2)'
.meas tran lag_qp param='lag(r_qp_6-r_ip_6,3)'
.meas tran order_ok param='lag_qn && lag_in && lag_qp'

* Clock periods from 90 % supply until the last line joins the pattern, or
* the whole run where the order is wrong or a line never settles
.meas tran s_all param='max(max(s_ip,s_qn),max(s_in,s_qp))'
.meas tran startup_periods param='order_ok ? (s_all-t90)/tclk : (tstop-t90)/tclk'

.end
