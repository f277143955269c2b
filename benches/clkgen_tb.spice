HYDRAC clock generator and pulse-line drivers
* ============================================================================
* clkgen_tb.spice  Clock generator testbench over three sign states
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* Every window and check scales with fclk, so the margin run only changes it
* (--at fclk=2.26e9).
.param fclk  = 1735.68e6
.param tclk  = {1/fclk}
.param tlo   = {4*tclk}
.param t0    = 0.3n
.param ts_a  = {t0+2*tlo}
.param ts_b  = {t0+6*tlo}
.param ts_c  = {t0+10*tlo}
.param tstop = {t0+12*tlo}
.param vmid  = {vdd/2}
.param vlow  = {0.1*vdd}
.param vhigh = {0.9*vdd}

.func period(x) {x-tlo*floor(x/tlo)}
.func angle(x)  {x-360*floor((x+45)/360)}
.func wrap(x)   {x-360*floor((x+180)/360)}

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
* measure below reads a pulse from its fall to its rise: r_ and rise_ name its leading edge.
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

Vclkgen  vdd_clk  0  {vdd}
Vdrv     vdd_drv  0  {vdd}
Vbench   vdd_tb   0  {vdd}

* clk4x from 50 ohm, first rising edge crosses mid-supply at t0
Vclk  clk_src  0      pulse(0 {vdd} {t0-25p} 50p 50p {tclk/2-50p} {tclk})
Rclk  clk_src  clk4x  50

* signs (0,0), (1,0), (0,1), switched in mid-cycle
Vsi  sign_i_in  0  pwl(0 0 {t0+4.5*tlo} 0 {t0+4.5*tlo+50p} {vdd}
+                      {t0+8.5*tlo} {vdd} {t0+8.5*tlo+50p} 0)
Vsq  sign_q_in  0  pwl(0 0 {t0+8.5*tlo} 0 {t0+8.5*tlo+50p} {vdd})
XSI  sign_i_in  sign_i  vdd_tb  0  sign_buffer
XSQ  sign_q_in  sign_q  vdd_tb  0  sign_buffer

* ----------------------------------------------------------------------------
* Device under test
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

* Start state. The counter holds (q1, q2) = (0, 0) and the divider holds
* (0, 0), so the first clk4x edge opens the lo_ip window and raises clk_code.
* The flip-flop outputs are dynamic while the clock is low and need these.
.ic v(xclk.q180)={vdd} v(xclk.q270)={vdd} v(xclk.q0)=0 v(xclk.q90)=0
.ic v(xclk.code1)=0 v(xclk.code2)=0

.tran 5p {tstop}

* ----------------------------------------------------------------------------
* Signs (0,0)
* ----------------------------------------------------------------------------

* mid-supply crossings at the far ends, from the third carrier cycle
.meas tran r_ip_a when v(far_ip)=vmid fall=1 td=ts_a
.meas tran f_ip_a when v(far_ip)=vmid rise=1 td=ts_a
.meas tran r_in_a when v(far_in)=vmid fall=1 td=ts_a
.meas tran f_in_a when v(far_in)=vmid rise=1 td=ts_a
.meas tran r_qp_a when v(far_qp)=vmid fall=1 td=ts_a
.meas tran f_qp_a when v(far_qp)=vmid rise=1 td=ts_a
.meas tran r_qn_a when v(far_qn)=vmid fall=1 td=ts_a
.meas tran f_qn_a when v(far_qn)=vmid rise=1 td=ts_a

* widths
.meas tran width_ip_ps param='period(f_ip_a-r_ip_a)/1p'
.meas tran width_in_ps param='period(f_in_a-r_in_a)/1p'
.meas tran width_qp_ps param='period(f_qp_a-r_qp_a)/1p'
.meas tran width_qn_ps param='period(f_qn_a-r_qn_a)/1p'
.meas tran width_target_ps param='tclk/1p'

* centres, with the lo_ip centre as zero phase
.meas tran c_ip_a param='r_ip_a+0.5*period(f_ip_a-r_ip_a)'
.meas tran c_in_a param='r_in_a+0.5*period(f_in_a-r_in_a)'
.meas tran c_qp_a param='r_qp_a+0.5*period(f_qp_a-r_qp_a)'
.meas tran c_qn_a param='r_qn_a+0.5*period(f_qn_a-r_qn_a)'
.meas tran phase_ip_deg param='0'
.meas tran phase_in_deg param='angle(360*(c_in_a-c_ip_a)/tlo)'
.meas tran phase_qp_deg param='angle(360*(c_qp_a-c_ip_a)/tlo)'
.meas tran phase_qn_deg param='angle(360*(c_qn_a-c_ip_a)/tlo)'

* error against the ideal grid, common offset removed
.meas tran e_ip_a param='wrap(phase_ip_deg)'
.meas tran e_in_a param='wrap(phase_in_deg-180)'
.meas tran e_qp_a param='wrap(phase_qp_deg-270)'
.meas tran e_qn_a param='wrap(phase_qn_deg-90)'
.meas tran m_a param='(e_ip_a+e_in_a+e_qp_a+e_qn_a)/4'
.meas tran quad_error_deg param='max(max(abs(e_ip_a-m_a),abs(e_in_a-m_a)),max(abs(e_qp_a-m_a),abs(e_qn_a-m_a)))'

* 10-90% edges at the far ends
.meas tran rise_ip trig v(far_ip) val=vhigh fall=1 td=ts_a targ v(far_ip) val=vlow  fall=1 td=ts_a
.meas tran fall_ip trig v(far_ip) val=vlow  rise=1 td=ts_a targ v(far_ip) val=vhigh rise=1 td=ts_a
.meas tran rise_in trig v(far_in) val=vhigh fall=1 td=ts_a targ v(far_in) val=vlow  fall=1 td=ts_a
.meas tran fall_in trig v(far_in) val=vlow  rise=1 td=ts_a targ v(far_in) val=vhigh rise=1 td=ts_a
.meas tran rise_qp trig v(far_qp) val=vhigh fall=1 td=ts_a targ v(far_qp) val=vlow  fall=1 td=ts_a
.meas tran fall_qp trig v(far_qp) val=vlow  rise=1 td=ts_a targ v(far_qp) val=vhigh rise=1 td=ts_a
.meas tran rise_qn trig v(far_qn) val=vhigh fall=1 td=ts_a targ v(far_qn) val=vlow  fall=1 td=ts_a
.meas tran fall_qn trig v(far_qn) val=vlow  rise=1 td=ts_a targ v(far_qn) val=vhigh rise=1 td=ts_a
.meas tran rise_ip_ps param='rise_ip/1p'
.meas tran fall_ip_ps param='fall_ip/1p'
.meas tran rise_in_ps param='rise_in/1p'
.meas tran fall_in_ps param='fall_in/1p'
.meas tran rise_qp_ps param='rise_qp/1p'
.meas tran fall_qp_ps param='fall_qp/1p'
.meas tran rise_qn_ps param='rise_qn/1p'
.meas tran fall_qn_ps param='fall_qn/1p'

* ----------------------------------------------------------------------------
* Signs (1,0), lo_ip and lo_in exchange windows
* ----------------------------------------------------------------------------

.meas tran r_ip_b when v(far_ip)=vmid fall=1 td=ts_b
.meas tran f_ip_b when v(far_ip)=vmid rise=1 td=ts_b
.meas tran r_in_b when v(far_in)=vmid fall=1 td=ts_b
.meas tran f_in_b when v(far_in)=vmid rise=1 td=ts_b
.meas tran r_qp_b when v(far_qp)=vmid fall=1 td=ts_b
.meas tran f_qp_b when v(far_qp)=vmid rise=1 td=ts_b
.meas tran r_qn_b when v(far_qn)=vmid fall=1 td=ts_b
.meas tran f_qn_b when v(far_qn)=vmid rise=1 td=ts_b

.meas tran c_ip_b param='r_ip_b+0.5*period(f_ip_b-r_ip_b)'
.meas tran c_in_b param='r_in_b+0.5*period(f_in_b-r_in_b)'
.meas tran c_qp_b param='r_qp_b+0.5*period(f_qp_b-r_qp_b)'
.meas tran c_qn_b param='r_qn_b+0.5*period(f_qn_b-r_qn_b)'
.meas tran phase_ip_deg_10 param='angle(360*(c_ip_b-c_ip_a)/tlo)'
.meas tran phase_in_deg_10 param='angle(360*(c_in_b-c_ip_a)/tlo)'
.meas tran phase_qp_deg_10 param='angle(360*(c_qp_b-c_ip_a)/tlo)'
.meas tran phase_qn_deg_10 param='angle(360*(c_qn_b-c_ip_a)/tlo)'

.meas tran e_ip_b param='wrap(phase_ip_deg_10-180)'
.meas tran e_in_b param='wrap(phase_in_deg_10)'
.meas tran e_qp_b param='wrap(phase_qp_deg_10-270)'
.meas tran e_qn_b param='wrap(phase_qn_deg_10-90)'
.meas tran m_b param='(e_ip_b+e_in_b+e_qp_b+e_qn_b)/4'
.meas tran quad_error_deg_10 param='max(max(abs(e_ip_b-m_b),abs(e_in_b-m_b)),max(abs(e_qp_b-m_b),abs(e_qn_b-m_b)))'

* ----------------------------------------------------------------------------
* Signs (0,1), lo_qp and lo_qn exchange windows
* ----------------------------------------------------------------------------

.meas tran r_ip_c when v(far_ip)=vmid fall=1 td=ts_c
.meas tran f_ip_c when v(far_ip)=vmid rise=1 td=ts_c
.meas tran r_in_c when v(far_in)=vmid fall=1 td=ts_c
.meas tran f_in_c when v(far_in)=vmid rise=1 td=ts_c
.meas tran r_qp_c when v(far_qp)=vmid fall=1 td=ts_c
.meas tran f_qp_c when v(far_qp)=vmid rise=1 td=ts_c
.meas tran r_qn_c when v(far_qn)=vmid fall=1 td=ts_c
.meas tran f_qn_c when v(far_qn)=vmid rise=1 td=ts_c

.meas tran c_ip_c param='r_ip_c+0.5*period(f_ip_c-r_ip_c)'
.meas tran c_in_c param='r_in_c+0.5*period(f_in_c-r_in_c)'
.meas tran c_qp_c param='r_qp_c+0.5*period(f_qp_c-r_qp_c)'
.meas tran c_qn_c param='r_qn_c+0.5*period(f_qn_c-r_qn_c)'
.meas tran phase_ip_deg_01 param='angle(360*(c_ip_c-c_ip_a)/tlo)'
.meas tran phase_in_deg_01 param='angle(360*(c_in_c-c_ip_a)/tlo)'
.meas tran phase_qp_deg_01 param='angle(360*(c_qp_c-c_ip_a)/tlo)'
.meas tran phase_qn_deg_01 param='angle(360*(c_qn_c-c_ip_a)/tlo)'

.meas tran e_ip_c param='wrap(phase_ip_deg_01)'
.meas tran e_in_c param='wrap(phase_in_deg_01-180)'
.meas tran e_qp_c param='wrap(phase_qp_deg_01-90)'
.meas tran e_qn_c param='wrap(phase_qn_deg_01-270)'
.meas tran m_c param='(e_ip_c+e_in_c+e_qp_c+e_qn_c)/4'
.meas tran quad_error_deg_01 param='max(max(abs(e_ip_c-m_c),abs(e_in_c-m_c)),max(abs(e_qp_c-m_c),abs(e_qn_c-m_c)))'

* ----------------------------------------------------------------------------
* Division, code clock and supply
* ----------------------------------------------------------------------------

* counter period at ph0 and over two lo_ip pulses
.meas tran t_ph0_1 when v(xclk.ph0)=vmid rise=1 td=ts_a
.meas tran t_ph0_2 when v(xclk.ph0)=vmid rise=2 td=ts_a
.meas tran t_ip_1  when v(far_ip)=vmid    fall=1 td=ts_a
.meas tran t_ip_3  when v(far_ip)=vmid    fall=3 td=ts_a
.meas tran ph0_period_ns param='(t_ph0_2-t_ph0_1)/1n'
.meas tran lo_period_ns  param='(t_ip_3-t_ip_1)/2n'
.meas tran divide_ok     param='abs(ph0_period_ns*1n-tlo)<0.01*tlo && abs(lo_period_ns*1n-tlo)<0.01*tlo ? 1 : 0'

* clk_code rises with the lo_ip window of every fourth carrier cycle
.meas tran t_code_r1 when v(clk_code)=vmid rise=1 td='t0+3.5*tlo'
.meas tran t_code_f1 when v(clk_code)=vmid fall=1 td='t0+3.5*tlo'
.meas tran t_code_r2 when v(clk_code)=vmid rise=2 td='t0+3.5*tlo'
.meas tran t_lo_ip   when v(lo_ip)=vmid    rise=1 td='t0+3.5*tlo'
.meas tran code_period_ns      param='(t_code_r2-t_code_r1)/1n'
.meas tran code_duty_pct       param='100*(t_code_f1-t_code_r1)/(t_code_r2-t_code_r1)'
.meas tran code_after_lo_ip_ps param='(t_code_r1-t_lo_ip)/1p'
.meas tran code_rise trig v(clk_code) val=vlow  rise=1 td='t0+3.5*tlo' targ v(clk_code) val=vhigh rise=1 td='t0+3.5*tlo'
.meas tran code_fall trig v(clk_code) val=vhigh fall=1 td='t0+3.5*tlo' targ v(clk_code) val=vlow  fall=1 td='t0+3.5*tlo'
.meas tran code_rise_ps param='code_rise/1p'
.meas tran code_fall_ps param='code_fall/1p'

* supply current over two carrier cycles
.meas tran i_clkgen avg i(vclkgen) from=ts_a to='ts_a+2*tlo'
.meas tran i_lodrv  avg i(vdrv)    from=ts_a to='ts_a+2*tlo'
.meas tran idd_clkgen_ma param='-i_clkgen/1m'
.meas tran idd_lodrv_ma  param='-i_lodrv/1m'

.end
