* ============================================================================
* tx_fixture.spice  transmitter bench fixture around hydrac_top
* ============================================================================
* Included by every transmitter deck. Each deck sets the code and the hold
* (seg<k>_h, in clk_code periods) of its segments on xcodes; tx_run sets the
* start state of the counters with .ic.

.include ../circuits/hydrac_top.spice
.include ../circuits/hydrac_array.spice
.include ../circuits/hydrac_decoder_cosim.spice
.include balun.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param t_carrier = {1/433.92e6}
.param t_clk     = {t_carrier/4}
.param t_code    = {4*t_carrier}
.param t_reset   = 0.3n
.param t_edge    = 100p
.param code_lead = 0.5
.param iref_ua   = 50

* ----------------------------------------------------------------------------
* Supplies, clock and reference
* ----------------------------------------------------------------------------
vvdd    vdd_src 0       {vdd}
rvdd    vdd_src vdd_pk  0.1
lvdd    vdd_pk  vdd     1n

* Core ground through two bond wires, which carry the drains' return current
rvss1   vss     vss_w1  0.1
lvss1   vss_w1  0       1n
rvss2   vss     vss_w2  0.1
lvss2   vss_w2  0       1n

* Board supply of the balun centre tap, decoupled at the tap
vvpa    vpa_src 0       {vdd_pa}
rvpa    vpa_src ct      0.05
cvpa    ct      0       100n

vclk    clk_src 0       pulse(0 {vdd} {t_clk/2} 50p 50p {t_clk/2-50p} {t_clk})
rclk    clk_src clk4x   50

iiref   vdd     iref    {iref_ua*1u}
riref   vdd     iref    1meg

* Reset ends before the first code change, at t_capture - code_lead * t_code.
vrst    rst_src 0       pwl(0 0 {t_reset} 0 {t_reset+t_edge} {vdd})
rrst    rst_src rst_n   50

* ----------------------------------------------------------------------------
* Core, balun and load
* ----------------------------------------------------------------------------
xtop clk4x rst_n
+ code_i6 code_i5 code_i4 code_i3 code_i2 code_i1 code_i0
+ code_q6 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0
+ range_full clk_code iref out_p out_n vdd vss hydrac_top

xbalun out_p out_n ct rf balun
rload  rf 0 50

* ----------------------------------------------------------------------------
* One code bit from a 50 ohm source, level per segment
* ----------------------------------------------------------------------------
* Segment k starts its code code_lead of a clk_code period (half by default)
* before capture edge k.
* Before the first segment the bit is low.
.subckt code_bit pin t1=0 t2=0 t3=0 t4=0 t5=0 t6=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
vbit src 0 pwl(0 0
+ {t1} 0          {t1+t_edge} {b1*vdd}
+ {t2} {b1*vdd}   {t2+t_edge} {b2*vdd}
+ {t3} {b2*vdd}   {t3+t_edge} {b3*vdd}
+ {t4} {b3*vdd}   {t4+t_edge} {b4*vdd}
+ {t5} {b4*vdd}   {t5+t_edge} {b5*vdd}
+ {t6} {b5*vdd}   {t6+t_edge} {b6*vdd})
rbit src pin 50
.ends code_bit

* ----------------------------------------------------------------------------
* Sign-magnitude codes and range for up to six segments
* ----------------------------------------------------------------------------
* bit n of a magnitude m is floor(m/2^n) - 2 floor(m/2^(n+1)).
* Segment k holds its code for h<k> clk_code periods.
.subckt code_source ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0 rng
+ t_first=0 i1=0 i2=0 i3=0 i4=0 i5=0 i6=0 q1=0 q2=0 q3=0 q4=0 q5=0 q6=0
+ r1=1 r2=1 r3=1 r4=1 r5=1 r6=1 h1=3 h2=3 h3=3 h4=3 h5=3
.param t_lead = {code_lead*t_code}
.param t1 = {t_first - t_lead}
.param t2 = {t1 + h1*t_code}
.param t3 = {t2 + h2*t_code}
.param t4 = {t3 + h3*t_code}
.param t5 = {t4 + h4*t_code}
.param t6 = {t5 + h5*t_code}
xi6 ci6 code_bit t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}
+ b1={i1<0} b2={i2<0} b3={i3<0} b4={i4<0} b5={i5<0} b6={i6<0}
xq6 cq6 code_bit t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}
+ b1={q1<0} b2={q2<0} b3={q3<0} b4={q4<0} b5={q5<0} b6={q6<0}
xi5 ci5 magnitude_bit t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}
+ c1={i1} c2={i2} c3={i3} c4={i4} c5={i5} c6={i6} n=5
xi4 ci4 magnitude_bit t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}
+ c1={i1} c2={i2} c3={i3} c4={i4} c5={i5} c6={i6} n=4
xi3 ci3 magnitude_bit t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}
+ c1={i1} c2={i2} c3={i3} c4={i4} c5={i5} c6={i6} n=3
xi2 ci2 magnitude_bit t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}
+ c1={i1} c2={i2} c3={i3} c4={i4} c5={i5} c6={i6} n=2
xi1 ci1 magnitude_bit t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}
+ c1={i1} c2={i2} c3={i3} c4={i4} c5={i5} c6={i6} n=1
xi0 ci0 magnitude_bit t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}
+ c1={i1} c2={i2} c3={i3} c4={i4} c5={i5} c6={i6} n=0
xq5 cq5 magnitude_bit t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}
+ c1={q1} c2={q2} c3={q3} c4={q4} c5={q5} c6={q6} n=5
xq4 cq4 magnitude_bit t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}
+ c1={q1} c2={q2} c3={q3} c4={q4} c5={q5} c6={q6} n=4
xq3 cq3 magnitude_bit t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}
+ c1={q1} c2={q2} c3={q3} c4={q4} c5={q5} c6={q6} n=3
xq2 cq2 magnitude_bit t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}
+ c1={q1} c2={q2} c3={q3} c4={q4} c5={q5} c6={q6} n=2
xq1 cq1 magnitude_bit t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}
+ c1={q1} c2={q2} c3={q3} c4={q4} c5={q5} c6={q6} n=1
xq0 cq0 magnitude_bit t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}
+ c1={q1} c2={q2} c3={q3} c4={q4} c5={q5} c6={q6} n=0
xrng rng code_bit t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}
+ b1={r1} b2={r2} b3={r3} b4={r4} b5={r5} b6={r6}
.ends code_source

.subckt magnitude_bit pin t1=0 t2=0 t3=0 t4=0 t5=0 t6=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 n=0
.param m1 = {abs(c1)} m2 = {abs(c2)} m3 = {abs(c3)} m4 = {abs(c4)} m5 = {abs(c5)} m6 = {abs(c6)}
.param w1 = {pow(2,n)} w2 = {pow(2,n+1)}
xbit pin code_bit t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6}
+ b1={floor(m1/w1)-2*floor(m1/w2)} b2={floor(m2/w1)-2*floor(m2/w2)}
+ b3={floor(m3/w1)-2*floor(m3/w2)} b4={floor(m4/w1)-2*floor(m4/w2)}
+ b5={floor(m5/w1)-2*floor(m5/w2)} b6={floor(m6/w1)-2*floor(m6/w2)}
.ends magnitude_bit

xcodes code_i6 code_i5 code_i4 code_i3 code_i2 code_i1 code_i0
+ code_q6 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 range_full code_source
+ t_first={t_capture} i1={seg1_i} i2={seg2_i} i3={seg3_i} i4={seg4_i} i5={seg5_i} i6={seg6_i}
+ q1={seg1_q} q2={seg2_q} q3={seg3_q} q4={seg4_q} q5={seg5_q} q6={seg6_q}
+ r1={seg1_r} r2={seg2_r} r3={seg3_r} r4={seg4_r} r5={seg5_r} r6={seg6_r}
+ h1={seg1_h} h2={seg2_h} h3={seg3_h} h4={seg4_h} h5={seg5_h}
