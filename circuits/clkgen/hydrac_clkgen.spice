* ============================================================================
* hydrac_clkgen.spice  Quadrature LO pulse and code clock generator
* ============================================================================

* ----------------------------------------------------------------------------
* TSPC flip-flop, positive edge, inverting (qn follows not d)
* ----------------------------------------------------------------------------

.subckt hydrac_clkgen_tspc d clk qn vdd vss
* input latch, series pfets sized to settle within half a clock
XM1 s1   d    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2 a    clk  s1   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3 a    d    vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

* Precharged stage, strong nfet stack for a fast evaluate. The precharge
* pfet is 2 um so that b reaches the supply within the short clock-low time
* on the drawn clock net. At 1 um b stayed near 1.2 V at 2.26 GHz at
* slow_cold, and the counter stopped dividing.
XM4 b    clk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XM5 b    a    s2   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 s2   clk  vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output stage, drives a drive inverter, a flip-flop and a minimum inverter
* The b-gated device sits next to the output so that the stack node follows
* qn while clk is low, which avoids charge sharing at the rising clock edge.
XM7 qn   b    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XM8 qn   b    s3   vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM9 s3   clk  vss  vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends hydrac_clkgen_tspc

* ----------------------------------------------------------------------------
* NAND2 gates, input a next to the output
* ----------------------------------------------------------------------------

* mux gate, fanout of one NAND2
.subckt hydrac_clkgen_nand2 a b y vdd vss
XMP1 y    a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMP2 y    b    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMN1 y    a    s1   vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMN2 s1   b    vss  vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends hydrac_clkgen_nand2

* Output gate of a mux, pfets doubled for the AND gate load. Its two nfet
* stacks take the inputs in opposite order, so both inputs see the same delay
* and either sign state gives the same timing.
.subckt hydrac_clkgen_nand2_sym a b y vdd vss
XMP1 y    a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMP2 y    b    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMN1 y    a    s1   vss  sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMN2 s1   b    vss  vss  sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMN3 y    b    s2   vss  sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMN4 s2   a    vss  vss  sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
.ends hydrac_clkgen_nand2_sym

* AND gate input. The weak nfet stack slows the opening edge so that it
* matches the closing edge, which gives the quarter-period width.
.subckt hydrac_clkgen_nand2_and a b y vdd vss
XMP1 y    a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
XMP2 y    b    vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
XMN1 y    a    s1   vss  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
XMN2 s1   b    vss  vss  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
.ends hydrac_clkgen_nand2_and

* ----------------------------------------------------------------------------
* NOR2 gate, select drive for eight mux inputs
* ----------------------------------------------------------------------------

.subckt hydrac_clkgen_nor2 a b y vdd vss
XMP1 s1   a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XMP2 y    b    s1   vdd  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XMN1 y    a    vss  vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMN2 y    b    vss  vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends hydrac_clkgen_nor2

* ----------------------------------------------------------------------------
* Clock generator
* ----------------------------------------------------------------------------

.subckt hydrac_clkgen clk4x sign_i sign_q lo_ip lo_in lo_qp lo_qn clk_code vdd vss

* Clock input buffer. The first stage drives the second at a fanout of four.
XMCP1 clk_n  clk4x  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.5  l=0.15 ad=1.305  as=1.305  pd=9.58  ps=9.58
XMCN1 clk_n  clk4x  vss  vss  sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08  ps=5.08
* The second stage drives four flip-flops, the dummy latch and the heavy
* wiring of the clock tree. It is sized so that the drawn clock edges come
* close to the schematic's, because the flip-flops precharge only while the
* clock is low and evaluate only while it is high.
XMCP2 clk    clk_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=18.0 l=0.15 ad=5.22   as=5.22   pd=20.32 ps=20.32 nf=4
XMCN2 clk    clk_n  vss  vss  sky130_fd_pr__nfet_01v8 w=9.0  l=0.15 ad=2.61   as=2.61   pd=11.32 ps=11.32 nf=4

* ----------------------------------------------------------------------------
* Johnson counter, one flip-flop per phase
* ----------------------------------------------------------------------------

* Each flip-flop takes its data straight from the previous output, so the
* phase routes to the mux rows stay out of the counter loop. A flip-flop
* output qN carries phase N itself and reaches the route through two
* inverters. XF0 and XF270 form the loop, XF180 and XF90 copy it one and
* two clocks later, and a disturbed state clears within two clocks.
XF0   d0    clk  q0    vdd vss hydrac_clkgen_tspc
XF270 q0    clk  q270  vdd vss hydrac_clkgen_tspc
XF180 q270  clk  q180  vdd vss hydrac_clkgen_tspc
XF90  q180  clk  q90   vdd vss hydrac_clkgen_tspc

* Drive inverters, minimum size to keep the flip-flop outputs light. The
* flip-flop must pull its output down while the clock is high, and a heavier
* load left it halfway at slow_cold.
XMPD0   ph0_drive    q0           vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND0   ph0_drive    q0           vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD90  ph90_drive   q90          vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND90  ph90_drive   q90          vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD180 ph180_drive  q180         vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND180 ph180_drive  q180         vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD270 ph270_drive  q270         vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND270 ph270_drive  q270         vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase inverters, each driving its route to four mux gates
XMP0    ph0          ph0_drive    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN0    ph0          ph0_drive    vss    vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP90   ph90         ph90_drive   vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN90   ph90         ph90_drive   vss    vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP180  ph180        ph180_drive  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN180  ph180        ph180_drive  vss    vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP270  ph270        ph270_drive  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN270  ph270        ph270_drive  vss    vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop inverter and divider clock tap, minimum size
XMPL0   d0           q270         vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL0   d0           q270         vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPL1   tap_n        q0           vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL1   tap_n        q0           vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Dummy loads. Each flip-flop output sees a drive inverter, one minimum
* inverter and one flip-flop input, so that all four phase edges keep the
* same delay. The latch stands in for the flip-flop that q90 lacks.
XMPL2   dummy1       q180         vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL2   dummy1       q180         vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPL3   dummy2       q90          vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL3   dummy2       q90          vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD1    dummy3       q90          vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD2    dummy4       clk          dummy3 vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD3    dummy4       q90          vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

* ----------------------------------------------------------------------------
* Sign multiplexers
* ----------------------------------------------------------------------------

* select inverters
XMPS1  sign_i_n  sign_i  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMNS1  sign_i_n  sign_i  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPS2  sign_q_n  sign_q  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMNS2  sign_q_n  sign_q  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Cross-coupled NOR pairs raise one select only after the other has fallen.
* Both mux branches are briefly off, so a badly timed sign change shortens a
* pulse instead of adding a runt.
XSI   sign_i_n  sel_i_n  sel_i    vdd vss hydrac_clkgen_nor2
XSIN  sign_i    sel_i    sel_i_n  vdd vss hydrac_clkgen_nor2
XSQ   sign_q_n  sel_q_n  sel_q    vdd vss hydrac_clkgen_nor2
XSQN  sign_q    sel_q    sel_q_n  vdd vss hydrac_clkgen_nor2

* The phase always enters input a of the first gate, and the select input b
* is static. Both branches of a mux are then the same path.

* I path
XA0  ph0    sel_i_n   a_0    vdd vss hydrac_clkgen_nand2
XA1  ph180  sel_i     a_1    vdd vss hydrac_clkgen_nand2
XA   a_0    a_1       a      vdd vss hydrac_clkgen_nand2_sym
XAB0 ph180  sel_i_n   ab_0   vdd vss hydrac_clkgen_nand2
XAB1 ph0    sel_i     ab_1   vdd vss hydrac_clkgen_nand2
XAB  ab_0   ab_1      a_bar  vdd vss hydrac_clkgen_nand2_sym
XB0  ph270  sel_i_n   b_0    vdd vss hydrac_clkgen_nand2
XB1  ph90   sel_i     b_1    vdd vss hydrac_clkgen_nand2
XB   b_0    b_1       b      vdd vss hydrac_clkgen_nand2_sym
XBB0 ph90   sel_i_n   bb_0   vdd vss hydrac_clkgen_nand2
XBB1 ph270  sel_i     bb_1   vdd vss hydrac_clkgen_nand2
XBB  bb_0   bb_1      b_bar  vdd vss hydrac_clkgen_nand2_sym

* Q path
XC0  ph270  sel_q_n   c_0    vdd vss hydrac_clkgen_nand2
XC1  ph90   sel_q     c_1    vdd vss hydrac_clkgen_nand2
XC   c_0    c_1       c      vdd vss hydrac_clkgen_nand2_sym
XCB0 ph90   sel_q_n   cb_0   vdd vss hydrac_clkgen_nand2
XCB1 ph270  sel_q     cb_1   vdd vss hydrac_clkgen_nand2
XCB  cb_0   cb_1      c_bar  vdd vss hydrac_clkgen_nand2_sym
XD0  ph180  sel_q_n   d_0    vdd vss hydrac_clkgen_nand2
XD1  ph0    sel_q     d_1    vdd vss hydrac_clkgen_nand2
XD   d_0    d_1       d      vdd vss hydrac_clkgen_nand2_sym
XDB0 ph0    sel_q_n   db_0   vdd vss hydrac_clkgen_nand2
XDB1 ph180  sel_q     db_1   vdd vss hydrac_clkgen_nand2
XDB  db_0   db_1      d_bar  vdd vss hydrac_clkgen_nand2_sym

* ----------------------------------------------------------------------------
* Quarter-period AND gates
* ----------------------------------------------------------------------------

* The first input opens the window and the second closes it, in both sign
* states.
XGIP  a      b      lo_ip_n  vdd vss hydrac_clkgen_nand2_and
XGIN  a_bar  b_bar  lo_in_n  vdd vss hydrac_clkgen_nand2_and
XGQP  c      d      lo_qp_n  vdd vss hydrac_clkgen_nand2_and
XGQN  c_bar  d_bar  lo_qn_n  vdd vss hydrac_clkgen_nand2_and

* AND inverters, a third of the line driver input stage
XMPIP  lo_ip  lo_ip_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=15.0 l=0.15 ad=4.35  as=4.35  pd=16.16 ps=16.16 nf=2
XMNIP  lo_ip  lo_ip_n  vss  vss  sky130_fd_pr__nfet_01v8 w=5.0  l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
XMPIN  lo_in  lo_in_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=15.0 l=0.15 ad=4.35  as=4.35  pd=16.16 ps=16.16 nf=2
XMNIN  lo_in  lo_in_n  vss  vss  sky130_fd_pr__nfet_01v8 w=5.0  l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
XMPQP  lo_qp  lo_qp_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=15.0 l=0.15 ad=4.35  as=4.35  pd=16.16 ps=16.16 nf=2
XMNQP  lo_qp  lo_qp_n  vss  vss  sky130_fd_pr__nfet_01v8 w=5.0  l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
XMPQN  lo_qn  lo_qn_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=15.0 l=0.15 ad=4.35  as=4.35  pd=16.16 ps=16.16 nf=2
XMNQN  lo_qn  lo_qn_n  vss  vss  sky130_fd_pr__nfet_01v8 w=5.0  l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Code clock divider
* ----------------------------------------------------------------------------

* divider clock, rises with ph0 and drives two flip-flops
XMPK   code_clk  tap_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XMNK   code_clk  tap_n  vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

XR1   code2    code_clk  code1    vdd vss hydrac_clkgen_tspc
XR2   code1_n  code_clk  code2    vdd vss hydrac_clkgen_tspc

* loop inverter, also drives the output stage
XMPR   code1_n  code1  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNR   code1_n  code1  vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

* output stage for 20 fF
XMPO   clk_code  code1_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=5.0  l=0.15 ad=1.45  as=1.45  pd=6.16 ps=6.16 nf=2
XMNO   clk_code  code1_n  vss  vss  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

.ends hydrac_clkgen
