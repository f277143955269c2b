* ============================================================================
* hydrac_top.spice  HYDRAC transmitter core
* ============================================================================
* Wire loads are estimates until the core is drawn: each drain line runs
* 1300 um at 0.3 fF/um and about 1 ohm, and ends in a 0.5 pF pad.

.subckt hydrac_top clk4x rst_n
+ code_i6 code_i5 code_i4 code_i3 code_i2 code_i1 code_i0
+ code_q6 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0
+ range_full clk_code iref out_p out_n vdd vss

* ----------------------------------------------------------------------------
* Decoder, RTL in Icarus, registered on clk_code
* ----------------------------------------------------------------------------
xdec clk_code rst_n
+ code_i6 code_i5 code_i4 code_i3 code_i2 code_i1 code_i0
+ code_q6 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0
+ range_full
+ en_i0 en_i1 en_i2 en_i3 en_i4 en_i5 en_i6 en_i7 en_i8 en_i9 en_i10 en_i11 en_i12 en_i13 en_i14 en_i15
+ en_i16 en_i17 en_i18 en_i19 en_i20 en_i21 en_i22 en_i23 en_i24 en_i25 en_i26 en_i27 en_i28 en_i29 en_i30 en_i31
+ en_i32 en_i33 en_i34 en_i35 en_i36 en_i37 en_i38 en_i39 en_i40 en_i41 en_i42 en_i43 en_i44 en_i45 en_i46 en_i47
+ en_i48 en_i49 en_i50 en_i51 en_i52 en_i53 en_i54 en_i55 en_i56 en_i57 en_i58 en_i59 en_i60 en_i61 en_i62
+ en_q0 en_q1 en_q2 en_q3 en_q4 en_q5 en_q6 en_q7 en_q8 en_q9 en_q10 en_q11 en_q12 en_q13 en_q14 en_q15
+ en_q16 en_q17 en_q18 en_q19 en_q20 en_q21 en_q22 en_q23 en_q24 en_q25 en_q26 en_q27 en_q28 en_q29 en_q30 en_q31
+ en_q32 en_q33 en_q34 en_q35 en_q36 en_q37 en_q38 en_q39 en_q40 en_q41 en_q42 en_q43 en_q44 en_q45 en_q46 en_q47
+ en_q48 en_q49 en_q50 en_q51 en_q52 en_q53 en_q54 en_q55 en_q56 en_q57 en_q58 en_q59 en_q60 en_q61 en_q62
+ sign_i sign_q range vdd vss hydrac_decoder_cosim

* clock root of the decoder: about 250 um of route and its first buffer
cwcode clk_code vss 55f

* sign lines to the clock generator
xsbi sign_i vss vss vdd vdd sign_ib sky130_fd_sc_hd__buf_1
xsbq sign_q vss vss vdd vdd sign_qb sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Quadrature clocks and pulse-line drivers
* ----------------------------------------------------------------------------
xclk clk4x sign_ib sign_qb lo_ip_g lo_in_g lo_qp_g lo_qn_g clk_code vdd vss hydrac_clkgen
xdrv_ip lo_ip_g lo_ip vdd vss hydrac_lodrv
xdrv_in lo_in_g lo_in vdd vss hydrac_lodrv
xdrv_qp lo_qp_g lo_qp vdd vss hydrac_lodrv
xdrv_qn lo_qn_g lo_qn vdd vss hydrac_lodrv

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias iref vbias_i vbias_q vcasc vdd vss hydrac_bias

* ----------------------------------------------------------------------------
* I and Q arrays on shared drains
* ----------------------------------------------------------------------------
xarr_i drain_p drain_n lo_ip lo_in range vbias_i vcasc
+ en_i0 en_i1 en_i2 en_i3 en_i4 en_i5 en_i6 en_i7 en_i8 en_i9 en_i10 en_i11 en_i12 en_i13 en_i14 en_i15
+ en_i16 en_i17 en_i18 en_i19 en_i20 en_i21 en_i22 en_i23 en_i24 en_i25 en_i26 en_i27 en_i28 en_i29 en_i30 en_i31
+ en_i32 en_i33 en_i34 en_i35 en_i36 en_i37 en_i38 en_i39 en_i40 en_i41 en_i42 en_i43 en_i44 en_i45 en_i46 en_i47
+ en_i48 en_i49 en_i50 en_i51 en_i52 en_i53 en_i54 en_i55 en_i56 en_i57 en_i58 en_i59 en_i60 en_i61 en_i62
+ vdd vss hydrac_array
xarr_q drain_p drain_n lo_qp lo_qn range vbias_q vcasc
+ en_q0 en_q1 en_q2 en_q3 en_q4 en_q5 en_q6 en_q7 en_q8 en_q9 en_q10 en_q11 en_q12 en_q13 en_q14 en_q15
+ en_q16 en_q17 en_q18 en_q19 en_q20 en_q21 en_q22 en_q23 en_q24 en_q25 en_q26 en_q27 en_q28 en_q29 en_q30 en_q31
+ en_q32 en_q33 en_q34 en_q35 en_q36 en_q37 en_q38 en_q39 en_q40 en_q41 en_q42 en_q43 en_q44 en_q45 en_q46 en_q47
+ en_q48 en_q49 en_q50 en_q51 en_q52 en_q53 en_q54 en_q55 en_q56 en_q57 en_q58 en_q59 en_q60 en_q61 en_q62
+ vdd vss hydrac_array

* drain lines and pads
rdp drain_p out_p 1
rdn drain_n out_n 1
cdp drain_p vss 390f
cdn drain_n vss 390f
cpadp out_p vss 0.5p
cpadn out_n vss 0.5p

* supply decoupling
xdecap vdd vss hydrac_decap

.ends hydrac_top

* ----------------------------------------------------------------------------
* Supply decoupling, 10 pF plain and 130 pF behind 4 ohm
* ----------------------------------------------------------------------------
* The damped part holds the resonance of the supply loop (1 nH on vdd and
* two 1 nH wires on vss) to a peak near 5.5 ohm. With 90 pF damped the loop
* peaked at 7.5 ohm fast, cold, and with 20 pF plain the vdd wire alone
* reached 6.7 ohm where the MIM and the poly resistor are both low.
.subckt hydrac_decap vdd vss
xcplain vdd   vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2
xrdamp  vdd   vdamp sky130_fd_pr__res_generic_po w=24 l=2
xcdamp  vdamp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=26
.ends hydrac_decap
