* balun_zin  balun input impedance and loss with the idle core
* ============================================================================
* balun_zin.spice  balun input impedance and loss with the idle core
* ============================================================================
* The core runs at code (0,0) after reset, so its drains load the balun as
* in operation with every cell off. A 2 mA test current at the carrier is
* driven into out_p and out of out_n. The figures come from
* python3 -m hydrac.balun on the waveform written here.
.include tx_fixture.spice

* ----------------------------------------------------------------------------
* Code (0,0) throughout
* ----------------------------------------------------------------------------
.param t_capture = 9.93n
.param seg1_i = 0    seg1_q = 0    seg1_r = 1
.param seg2_i = 0    seg2_q = 0    seg2_r = 1
.param seg3_i = 0    seg3_q = 0    seg3_r = 1
.param seg4_i = 0    seg4_q = 0    seg4_r = 1
.param seg5_i = 0    seg5_q = 0    seg5_r = 1
.param seg6_i = 0    seg6_q = 0    seg6_r = 1
.param seg1_h = 3   seg2_h = 3   seg3_h = 3   seg4_h = 3   seg5_h = 3
.param i_test     = 2m
.param t_stop     = {16*t_carrier}

* ----------------------------------------------------------------------------
* Test current
* ----------------------------------------------------------------------------
itest  out_n  p_test  sin(0 {i_test} {f_carrier})
vtest  p_test out_p   0

* ----------------------------------------------------------------------------
* Counter start state, run and waveform
* ----------------------------------------------------------------------------
.ic v(xtop.xclk.q180)={vdd} v(xtop.xclk.q270)={vdd} v(xtop.xclk.q0)=0 v(xtop.xclk.q90)=0
.ic v(xtop.xclk.code1)=0 v(xtop.xclk.code2)=0

.tran 50p {t_stop}
.control
set wr_singlescale
set wr_vecnames
save rf out_p out_n vtest#branch
run
let v_in = v(out_p) - v(out_n)
let i_in = i(vtest)
wrdata balun_zin.txt v_in i_in rf
rusage totiter traniter tranpoints trantime
quit
.endc
.end
