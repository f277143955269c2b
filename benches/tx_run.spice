* ============================================================================
* tx_run.spice  Transient run and waveform of the transmitter benches
* ============================================================================
* Included last by every transmitter deck, which sets t_stop.

* ----------------------------------------------------------------------------
* Counter start state
* ----------------------------------------------------------------------------
* The flip-flop outputs are dynamic while the clock is low, so the start
* state is set here and never left to the operating point. The clk_code
* divider starts two carrier periods ahead of its rising edge, so that the
* first capture comes at 5.32 ns and the run spends no time before it
* beyond the code lead.
.ic v(xtop.xclk.q180)={vdd} v(xtop.xclk.q270)={vdd} v(xtop.xclk.q0)=0 v(xtop.xclk.q90)=0
.ic v(xtop.xclk.code1)={vdd} v(xtop.xclk.code2)={vdd}

* ----------------------------------------------------------------------------
* Run and waveform
* ----------------------------------------------------------------------------
.tran 50p {t_stop}
.control
set wr_singlescale
set wr_vecnames
save rf vdd_src vdd vss out_p out_n vpa_src ct clk_code rst_n range_full vvdd#branch vvpa#branch
+ code_i6 code_i5 code_i4 code_i3 code_i2 code_i1 code_i0
+ code_q6 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0
+ xtop.drain_p xtop.xarr_i.xc62.csp xtop.vcasc xtop.xarr_i.vc5 xtop.vbias_i xtop.xarr_i.vb5
+ @m.xtop.xarr_i.xc62.xmcp.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
+ @m.xtop.xarr_i.xc62.xmcp.msky130_fd_pr__nfet_g5v0d10v5[id]
run
let i_vdd = -i(vvdd)
let i_vpa = -i(vvpa)
let ci6 = v(code_i6)
let ci5 = v(code_i5)
let ci4 = v(code_i4)
let ci3 = v(code_i3)
let ci2 = v(code_i2)
let ci1 = v(code_i1)
let ci0 = v(code_i0)
let cq6 = v(code_q6)
let cq5 = v(code_q5)
let cq4 = v(code_q4)
let cq3 = v(code_q3)
let cq2 = v(code_q2)
let cq1 = v(code_q1)
let cq0 = v(code_q0)
* vcasc at the bias, casc_gate at the far end of the I array's line
let vcasc = v(xtop.vcasc)
let casc_gate = v(xtop.xarr_i.vc5)
let casc_drain = v(xtop.drain_p)
let casc_source = v(xtop.xarr_i.xc62.csp)
let casc_vdsat = @m.xtop.xarr_i.xc62.xmcp.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let casc_id = @m.xtop.xarr_i.xc62.xmcp.msky130_fd_pr__nfet_g5v0d10v5[id]
* vbias_i at the bias, vbias_far at the far end of the I array's strap; vss
* is the core ground behind its bond wires
let vbias = v(xtop.vbias_i)
let vbias_far = v(xtop.xarr_i.vb5)
let core_vss = v(vss)
wrdata wave.txt rf vdd_src i_vdd vpa_src i_vpa clk_code rst_n range_full
+ ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0
+ vcasc casc_gate casc_drain casc_source casc_vdsat casc_id vbias vbias_far core_vss
rusage totiter traniter tranpoints trantime
quit
.endc
