HYDRAC clock generator quadrature error over four sign states
* ============================================================================
* clkgen_quad.spice  Worst LO pulse quadrature error, short run
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* One carrier cycle of measurement for each sign state, and one settling
* cycle after each sign change. The signs change a quarter cycle after a
* window ends, so that no measured edge sees the change.
.param fclk  = 1735.68e6
.param tclk  = {1/fclk}
.param tlo   = {4*tclk}
.param t0    = 0.3n
.param ts_a  = {t0+tlo}
.param ts_b  = {t0+3*tlo}
.param ts_c  = {t0+5*tlo}
.param ts_d  = {t0+7*tlo}
.param tstop = {t0+8*tlo}
.param vmid  = {vdd/2}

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

Vclkgen  vdd_clk  0  {vdd}
Vdrv     vdd_drv  0  {vdd}
Vbench   vdd_tb   0  {vdd}

Vclk  clk_src  0      pulse(0 {vdd} {t0-25p} 50p 50p {tclk/2-50p} {tclk})
Rclk  clk_src  clk4x  50

* signs (0,0), (1,0), (0,1), (1,1)
Vsi  sign_i_in  0  pwl(0 0 {ts_a+1.25*tlo} 0 {ts_a+1.25*tlo+50p} {vdd}
+                      {ts_b+1.25*tlo} {vdd} {ts_b+1.25*tlo+50p} 0
+                      {ts_c+1.25*tlo} 0 {ts_c+1.25*tlo+50p} {vdd})
Vsq  sign_q_in  0  pwl(0 0 {ts_b+1.25*tlo} 0 {ts_b+1.25*tlo+50p} {vdd})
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

* Counter (0, 0) and divider (0, 0) at the start, as in clkgen_tb. These
* flip-flop outputs are dynamic while the clock is low.
.ic v(xclk.q180)={vdd} v(xclk.q270)={vdd} v(xclk.q0)=0 v(xclk.q90)=0
.ic v(xclk.code1)=0 v(xclk.code2)=0

.tran 5p {tstop}

* ----------------------------------------------------------------------------
* Pulse centres at the far ends
* ----------------------------------------------------------------------------

.meas tran r_ip_a when v(far_ip)=vmid fall=1 td=ts_a
.meas tran f_ip_a when v(far_ip)=vmid rise=1 td=ts_a
.meas tran r_in_a when v(far_in)=vmid fall=1 td=ts_a
.meas tran f_in_a when v(far_in)=vmid rise=1 td=ts_a
.meas tran r_qp_a when v(far_qp)=vmid fall=1 td=ts_a
.meas tran f_qp_a when v(far_qp)=vmid rise=1 td=ts_a
.meas tran r_qn_a when v(far_qn)=vmid fall=1 td=ts_a
.meas tran f_qn_a when v(far_qn)=vmid rise=1 td=ts_a

.meas tran r_ip_b when v(far_ip)=vmid fall=1 td=ts_b
.meas tran f_ip_b when v(far_ip)=vmid rise=1 td=ts_b
.meas tran r_in_b when v(far_in)=vmid fall=1 td=ts_b
.meas tran f_in_b when v(far_in)=vmid rise=1 td=ts_b
.meas tran r_qp_b when v(far_qp)=vmid fall=1 td=ts_b
.meas tran f_qp_b when v(far_qp)=vmid rise=1 td=ts_b
.meas tran r_qn_b when v(far_qn)=vmid fall=1 td=ts_b
.meas tran f_qn_b when v(far_qn)=vmid rise=1 td=ts_b

.meas tran r_ip_c when v(far_ip)=vmid fall=1 td=ts_c
.meas tran f_ip_c when v(far_ip)=vmid rise=1 td=ts_c
.meas tran r_in_c when v(far_in)=vmid fall=1 td=ts_c
.meas tran f_in_c when v(far_in)=vmid rise=1 td=ts_c
.meas tran r_qp_c when v(far_qp)=vmid fall=1 td=ts_c
.meas tran f_qp_c when v(far_qp)=vmid rise=1 td=ts_c
.meas tran r_qn_c when v(far_qn)=vmid fall=1 td=ts_c
.meas tran f_qn_c when v(far_qn)=vmid rise=1 td=ts_c

.meas tran r_ip_d when v(far_ip)=vmid fall=1 td=ts_d
.meas tran f_ip_d when v(far_ip)=vmid rise=1 td=ts_d
.meas tran r_in_d when v(far_in)=vmid fall=1 td=ts_d
.meas tran f_in_d when v(far_in)=vmid rise=1 td=ts_d
.meas tran r_qp_d when v(far_qp)=vmid fall=1 td=ts_d
.meas tran f_qp_d when v(far_qp)=vmid rise=1 td=ts_d
.meas tran r_qn_d when v(far_qn)=vmid fall=1 td=ts_d
.meas tran f_qn_d when v(far_qn)=vmid rise=1 td=ts_d

.meas tran c_ip_a param='r_ip_a+0.5*period(f_ip_a-r_ip_a)'
.meas tran c_in_a param='r_in_a+0.5*period(f_in_a-r_in_a)'
.meas tran c_qp_a param='r_qp_a+0.5*period(f_qp_a-r_qp_a)'
.meas tran c_qn_a param='r_qn_a+0.5*period(f_qn_a-r_qn_a)'
.meas tran c_ip_b param='r_ip_b+0.5*period(f_ip_b-r_ip_b)'
.meas tran c_in_b param='r_in_b+0.5*period(f_in_b-r_in_b)'
.meas tran c_qp_b param='r_qp_b+0.5*period(f_qp_b-r_qp_b)'
.meas tran c_qn_b param='r_qn_b+0.5*period(f_qn_b-r_qn_b)'
.meas tran c_ip_c param='r_ip_c+0.5*period(f_ip_c-r_ip_c)'
.meas tran c_in_c param='r_in_c+0.5*period(f_in_c-r_in_c)'
.meas tran c_qp_c param='r_qp_c+0.5*period(f_qp_c-r_qp_c)'
.meas tran c_qn_c param='r_qn_c+0.5*period(f_qn_c-r_qn_c)'
.meas tran c_ip_d param='r_ip_d+0.5*period(f_ip_d-r_ip_d)'
.meas tran c_in_d param='r_in_d+0.5*period(f_in_d-r_in_d)'
.meas tran c_qp_d param='r_qp_d+0.5*period(f_qp_d-r_qp_d)'
.meas tran c_qn_d param='r_qn_d+0.5*period(f_qn_d-r_qn_d)'

* ----------------------------------------------------------------------------
* Errors against the ideal grid, lo_ip of signs (0,0) as zero phase
* ----------------------------------------------------------------------------

* signs (0,0)
.meas tran e_ip_a param='0'
.meas tran e_in_a param='wrap(angle(360*(c_in_a-c_ip_a)/tlo)-180)'
.meas tran e_qp_a param='wrap(angle(360*(c_qp_a-c_ip_a)/tlo)-270)'
.meas tran e_qn_a param='wrap(angle(360*(c_qn_a-c_ip_a)/tlo)-90)'

* signs (1,0), lo_ip and lo_in exchange windows
.meas tran e_ip_b param='wrap(angle(360*(c_ip_b-c_ip_a)/tlo)-180)'
.meas tran e_in_b param='wrap(angle(360*(c_in_b-c_ip_a)/tlo))'
.meas tran e_qp_b param='wrap(angle(360*(c_qp_b-c_ip_a)/tlo)-270)'
.meas tran e_qn_b param='wrap(angle(360*(c_qn_b-c_ip_a)/tlo)-90)'

* signs (0,1), lo_qp and lo_qn exchange windows
.meas tran e_ip_c param='wrap(angle(360*(c_ip_c-c_ip_a)/tlo))'
.meas tran e_in_c param='wrap(angle(360*(c_in_c-c_ip_a)/tlo)-180)'
.meas tran e_qp_c param='wrap(angle(360*(c_qp_c-c_ip_a)/tlo)-90)'
.meas tran e_qn_c param='wrap(angle(360*(c_qn_c-c_ip_a)/tlo)-270)'

* signs (1,1), both pairs exchange windows
.meas tran e_ip_d param='wrap(angle(360*(c_ip_d-c_ip_a)/tlo)-180)'
.meas tran e_in_d param='wrap(angle(360*(c_in_d-c_ip_a)/tlo))'
.meas tran e_qp_d param='wrap(angle(360*(c_qp_d-c_ip_a)/tlo)-90)'
.meas tran e_qn_d param='wrap(angle(360*(c_qn_d-c_ip_a)/tlo)-270)'

* Each state's error is its worst pulse against the mean of its four, so a
* common delay drops out.
.meas tran m_a param='(e_ip_a+e_in_a+e_qp_a+e_qn_a)/4'
.meas tran m_b param='(e_ip_b+e_in_b+e_qp_b+e_qn_b)/4'
.meas tran m_c param='(e_ip_c+e_in_c+e_qp_c+e_qn_c)/4'
.meas tran m_d param='(e_ip_d+e_in_d+e_qp_d+e_qn_d)/4'
.meas tran quad_error_00_deg param='max(max(abs(e_ip_a-m_a),abs(e_in_a-m_a)),max(abs(e_qp_a-m_a),abs(e_qn_a-m_a)))'
.meas tran quad_error_10_deg param='max(max(abs(e_ip_b-m_b),abs(e_in_b-m_b)),max(abs(e_qp_b-m_b),abs(e_qn_b-m_b)))'
.meas tran quad_error_01_deg param='max(max(abs(e_ip_c-m_c),abs(e_in_c-m_c)),max(abs(e_qp_c-m_c),abs(e_qn_c-m_c)))'
.meas tran quad_error_11_deg param='max(max(abs(e_ip_d-m_d),abs(e_in_d-m_d)),max(abs(e_qp_d-m_d),abs(e_qn_d-m_d)))'
.meas tran quad_error_deg param='max(max(quad_error_00_deg,quad_error_10_deg),max(quad_error_01_deg,quad_error_11_deg))'

* ----------------------------------------------------------------------------
* Division
* ----------------------------------------------------------------------------

* The counter period at ph0 and the lo_qp period must both be four clocks.
* Both are taken in the first sign state, and lo_qp keeps its window until
* sign_q changes.
.meas tran t_ph0_1 when v(xclk.ph0)=vmid rise=1 td=ts_a
.meas tran t_ph0_2 when v(xclk.ph0)=vmid rise=2 td=ts_a
.meas tran t_qp_1  when v(far_qp)=vmid   fall=1 td=ts_a
.meas tran t_qp_2  when v(far_qp)=vmid   fall=2 td=ts_a
.meas tran divide_ok param='abs(t_ph0_2-t_ph0_1-tlo)<0.01*tlo && abs(t_qp_2-t_qp_1-tlo)<0.01*tlo ? 1 : 0'

.end
