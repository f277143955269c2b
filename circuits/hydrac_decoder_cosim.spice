* ============================================================================
* hydrac_decoder_cosim.spice  Decoder RTL run in Icarus through d_cosim
* ============================================================================

* The bridges refer every level to node 0, the board ground, which the
* core's vss meets through its bond wires. The vdd and vss ports only carry
* the supply through.
.subckt hydrac_decoder_cosim clk_code rst_n
+ code_i6 code_i5 code_i4 code_i3 code_i2 code_i1 code_i0
+ code_q6 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0
+ range_full
+ en_i0     en_i1     en_i2     en_i3     en_i4     en_i5     en_i6     en_i7
+ en_i8     en_i9     en_i10    en_i11    en_i12    en_i13    en_i14    en_i15
+ en_i16    en_i17    en_i18    en_i19    en_i20    en_i21    en_i22    en_i23
+ en_i24    en_i25    en_i26    en_i27    en_i28    en_i29    en_i30    en_i31
+ en_i32    en_i33    en_i34    en_i35    en_i36    en_i37    en_i38    en_i39
+ en_i40    en_i41    en_i42    en_i43    en_i44    en_i45    en_i46    en_i47
+ en_i48    en_i49    en_i50    en_i51    en_i52    en_i53    en_i54    en_i55
+ en_i56    en_i57    en_i58    en_i59    en_i60    en_i61    en_i62
+ en_q0     en_q1     en_q2     en_q3     en_q4     en_q5     en_q6     en_q7
+ en_q8     en_q9     en_q10    en_q11    en_q12    en_q13    en_q14    en_q15
+ en_q16    en_q17    en_q18    en_q19    en_q20    en_q21    en_q22    en_q23
+ en_q24    en_q25    en_q26    en_q27    en_q28    en_q29    en_q30    en_q31
+ en_q32    en_q33    en_q34    en_q35    en_q36    en_q37    en_q38    en_q39
+ en_q40    en_q41    en_q42    en_q43    en_q44    en_q45    en_q46    en_q47
+ en_q48    en_q49    en_q50    en_q51    en_q52    en_q53    en_q54    en_q55
+ en_q56    en_q57    en_q58    en_q59    en_q60    en_q61    en_q62
+ sign_i sign_q range vdd vss

* Input bridges
abridge_in [
+ clk_code  rst_n     code_i6   code_i5   code_i4   code_i3   code_i2   code_i1
+ code_i0   code_q6   code_q5   code_q4   code_q3   code_q2   code_q1   code_q0
+ range_full
+ ] [
+ d_clk_code  d_rst_n     d_code_i6   d_code_i5   d_code_i4   d_code_i3   d_code_i2   d_code_i1
+ d_code_i0   d_code_q6   d_code_q5   d_code_q4   d_code_q3   d_code_q2   d_code_q1   d_code_q0
+ d_range_full
+ ] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* Decoder RTL
* Build the vvp image with make build/rtl/hydrac_decoder.vvp. The sign-off
* tool replaces $ROOT with the project root. Icarus runs one simulation in
* each ngspice process, so a deck can hold one instance and run one analysis
* (a second instance crashes ngspice, and a second analysis sees no ports).
adecoder [
+ d_clk_code  d_rst_n     d_code_i6   d_code_i5   d_code_i4   d_code_i3   d_code_i2   d_code_i1
+ d_code_i0   d_code_q6   d_code_q5   d_code_q4   d_code_q3   d_code_q2   d_code_q1   d_code_q0
+ d_range_full
+ ] [
+ d_en_i62    d_en_i61    d_en_i60    d_en_i59    d_en_i58    d_en_i57    d_en_i56    d_en_i55
+ d_en_i54    d_en_i53    d_en_i52    d_en_i51    d_en_i50    d_en_i49    d_en_i48    d_en_i47
+ d_en_i46    d_en_i45    d_en_i44    d_en_i43    d_en_i42    d_en_i41    d_en_i40    d_en_i39
+ d_en_i38    d_en_i37    d_en_i36    d_en_i35    d_en_i34    d_en_i33    d_en_i32    d_en_i31
+ d_en_i30    d_en_i29    d_en_i28    d_en_i27    d_en_i26    d_en_i25    d_en_i24    d_en_i23
+ d_en_i22    d_en_i21    d_en_i20    d_en_i19    d_en_i18    d_en_i17    d_en_i16    d_en_i15
+ d_en_i14    d_en_i13    d_en_i12    d_en_i11    d_en_i10    d_en_i9     d_en_i8     d_en_i7
+ d_en_i6     d_en_i5     d_en_i4     d_en_i3     d_en_i2     d_en_i1     d_en_i0     d_en_q62
+ d_en_q61    d_en_q60    d_en_q59    d_en_q58    d_en_q57    d_en_q56    d_en_q55    d_en_q54
+ d_en_q53    d_en_q52    d_en_q51    d_en_q50    d_en_q49    d_en_q48    d_en_q47    d_en_q46
+ d_en_q45    d_en_q44    d_en_q43    d_en_q42    d_en_q41    d_en_q40    d_en_q39    d_en_q38
+ d_en_q37    d_en_q36    d_en_q35    d_en_q34    d_en_q33    d_en_q32    d_en_q31    d_en_q30
+ d_en_q29    d_en_q28    d_en_q27    d_en_q26    d_en_q25    d_en_q24    d_en_q23    d_en_q22
+ d_en_q21    d_en_q20    d_en_q19    d_en_q18    d_en_q17    d_en_q16    d_en_q15    d_en_q14
+ d_en_q13    d_en_q12    d_en_q11    d_en_q10    d_en_q9     d_en_q8     d_en_q7     d_en_q6
+ d_en_q5     d_en_q4     d_en_q3     d_en_q2     d_en_q1     d_en_q0     d_sign_i    d_sign_q
+ d_range
+ ] decoder_rtl
.model decoder_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/hydrac_decoder.vvp"] delay=5p

* Output bridges
abridge_out [
+ d_en_i0     d_en_i1     d_en_i2     d_en_i3     d_en_i4     d_en_i5     d_en_i6     d_en_i7
+ d_en_i8     d_en_i9     d_en_i10    d_en_i11    d_en_i12    d_en_i13    d_en_i14    d_en_i15
+ d_en_i16    d_en_i17    d_en_i18    d_en_i19    d_en_i20    d_en_i21    d_en_i22    d_en_i23
+ d_en_i24    d_en_i25    d_en_i26    d_en_i27    d_en_i28    d_en_i29    d_en_i30    d_en_i31
+ d_en_i32    d_en_i33    d_en_i34    d_en_i35    d_en_i36    d_en_i37    d_en_i38    d_en_i39
+ d_en_i40    d_en_i41    d_en_i42    d_en_i43    d_en_i44    d_en_i45    d_en_i46    d_en_i47
+ d_en_i48    d_en_i49    d_en_i50    d_en_i51    d_en_i52    d_en_i53    d_en_i54    d_en_i55
+ d_en_i56    d_en_i57    d_en_i58    d_en_i59    d_en_i60    d_en_i61    d_en_i62    d_en_q0
+ d_en_q1     d_en_q2     d_en_q3     d_en_q4     d_en_q5     d_en_q6     d_en_q7     d_en_q8
+ d_en_q9     d_en_q10    d_en_q11    d_en_q12    d_en_q13    d_en_q14    d_en_q15    d_en_q16
+ d_en_q17    d_en_q18    d_en_q19    d_en_q20    d_en_q21    d_en_q22    d_en_q23    d_en_q24
+ d_en_q25    d_en_q26    d_en_q27    d_en_q28    d_en_q29    d_en_q30    d_en_q31    d_en_q32
+ d_en_q33    d_en_q34    d_en_q35    d_en_q36    d_en_q37    d_en_q38    d_en_q39    d_en_q40
+ d_en_q41    d_en_q42    d_en_q43    d_en_q44    d_en_q45    d_en_q46    d_en_q47    d_en_q48
+ d_en_q49    d_en_q50    d_en_q51    d_en_q52    d_en_q53    d_en_q54    d_en_q55    d_en_q56
+ d_en_q57    d_en_q58    d_en_q59    d_en_q60    d_en_q61    d_en_q62    d_sign_i    d_sign_q
+ d_range
+ ] [
+ en_i0     en_i1     en_i2     en_i3     en_i4     en_i5     en_i6     en_i7
+ en_i8     en_i9     en_i10    en_i11    en_i12    en_i13    en_i14    en_i15
+ en_i16    en_i17    en_i18    en_i19    en_i20    en_i21    en_i22    en_i23
+ en_i24    en_i25    en_i26    en_i27    en_i28    en_i29    en_i30    en_i31
+ en_i32    en_i33    en_i34    en_i35    en_i36    en_i37    en_i38    en_i39
+ en_i40    en_i41    en_i42    en_i43    en_i44    en_i45    en_i46    en_i47
+ en_i48    en_i49    en_i50    en_i51    en_i52    en_i53    en_i54    en_i55
+ en_i56    en_i57    en_i58    en_i59    en_i60    en_i61    en_i62    en_q0
+ en_q1     en_q2     en_q3     en_q4     en_q5     en_q6     en_q7     en_q8
+ en_q9     en_q10    en_q11    en_q12    en_q13    en_q14    en_q15    en_q16
+ en_q17    en_q18    en_q19    en_q20    en_q21    en_q22    en_q23    en_q24
+ en_q25    en_q26    en_q27    en_q28    en_q29    en_q30    en_q31    en_q32
+ en_q33    en_q34    en_q35    en_q36    en_q37    en_q38    en_q39    en_q40
+ en_q41    en_q42    en_q43    en_q44    en_q45    en_q46    en_q47    en_q48
+ en_q49    en_q50    en_q51    en_q52    en_q53    en_q54    en_q55    en_q56
+ en_q57    en_q58    en_q59    en_q60    en_q61    en_q62    sign_i    sign_q
+ range
+ ] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends hydrac_decoder_cosim
