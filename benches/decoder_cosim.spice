HYDRAC decoder co-simulation testbench
* ============================================================================
* decoder_cosim.spice  Decoder RTL driven through its analog ports
* ============================================================================

.include ../circuits/hydrac_decoder_cosim.spice

.param tclk  = {1/108.48e6}
.param tedge = 100p

* Code bit, one level for each slot of two clock periods
.subckt code_bit out slot0=0 slot1=0 slot2=0 slot3=0 slot4=0 slot5=0
vlevel out 0 pwl(0 {slot0*vdd}
+ {2*tclk} {slot0*vdd} {2*tclk+tedge} {slot1*vdd}
+ {4*tclk} {slot1*vdd} {4*tclk+tedge} {slot2*vdd}
+ {6*tclk} {slot2*vdd} {6*tclk+tedge} {slot3*vdd}
+ {8*tclk} {slot3*vdd} {8*tclk+tedge} {slot4*vdd}
+ {10*tclk} {slot4*vdd} {10*tclk+tedge} {slot5*vdd})
.ends code_bit

* Supply, clock and reset
vsupply vdd      0 {vdd}
vclock  clk_code 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vreset  rst_n    0 pwl(0 0 20e-9 0 {20e-9+tedge} {vdd})

* Codes (I, Q) and range, one column per slot
*                             reset      slot 1     slot 2     slot 3     slot 4     slot 5
*                             (-5, 7)    (63, -63)  (31, 0)    (-1, 32)   (-0, 17)   (-42, -1)
*                             low        full       full       full       low        low
xcode_i6     code_i6     code_bit slot0=1 slot1=0 slot2=0 slot3=1 slot4=1 slot5=1
xcode_i5     code_i5     code_bit slot0=0 slot1=1 slot2=0 slot3=0 slot4=0 slot5=1
xcode_i4     code_i4     code_bit slot0=0 slot1=1 slot2=1 slot3=0 slot4=0 slot5=0
xcode_i3     code_i3     code_bit slot0=0 slot1=1 slot2=1 slot3=0 slot4=0 slot5=1
xcode_i2     code_i2     code_bit slot0=1 slot1=1 slot2=1 slot3=0 slot4=0 slot5=0
xcode_i1     code_i1     code_bit slot0=0 slot1=1 slot2=1 slot3=0 slot4=0 slot5=1
xcode_i0     code_i0     code_bit slot0=1 slot1=1 slot2=1 slot3=1 slot4=0 slot5=0
xcode_q6     code_q6     code_bit slot0=0 slot1=1 slot2=0 slot3=0 slot4=0 slot5=1
xcode_q5     code_q5     code_bit slot0=0 slot1=1 slot2=0 slot3=1 slot4=0 slot5=0
xcode_q4     code_q4     code_bit slot0=0 slot1=1 slot2=0 slot3=0 slot4=1 slot5=0
xcode_q3     code_q3     code_bit slot0=0 slot1=1 slot2=0 slot3=0 slot4=0 slot5=0
xcode_q2     code_q2     code_bit slot0=1 slot1=1 slot2=0 slot3=0 slot4=0 slot5=0
xcode_q1     code_q1     code_bit slot0=1 slot1=1 slot2=0 slot3=0 slot4=0 slot5=0
xcode_q0     code_q0     code_bit slot0=1 slot1=1 slot2=0 slot3=0 slot4=1 slot5=1
xrange_full  range_full  code_bit slot0=0 slot1=1 slot2=1 slot3=1 slot4=0 slot5=0

* Decoder
xdecoder clk_code rst_n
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
+ sign_i sign_q range vdd 0 hydrac_decoder_cosim

* Enabled bits, and bits that are off below an enabled one
bcount_i count_i 0 v=(
+ v(en_i0) + v(en_i1) + v(en_i2) + v(en_i3) + v(en_i4) + v(en_i5) +
+ v(en_i6) + v(en_i7) + v(en_i8) + v(en_i9) + v(en_i10) + v(en_i11) +
+ v(en_i12) + v(en_i13) + v(en_i14) + v(en_i15) + v(en_i16) + v(en_i17) +
+ v(en_i18) + v(en_i19) + v(en_i20) + v(en_i21) + v(en_i22) + v(en_i23) +
+ v(en_i24) + v(en_i25) + v(en_i26) + v(en_i27) + v(en_i28) + v(en_i29) +
+ v(en_i30) + v(en_i31) + v(en_i32) + v(en_i33) + v(en_i34) + v(en_i35) +
+ v(en_i36) + v(en_i37) + v(en_i38) + v(en_i39) + v(en_i40) + v(en_i41) +
+ v(en_i42) + v(en_i43) + v(en_i44) + v(en_i45) + v(en_i46) + v(en_i47) +
+ v(en_i48) + v(en_i49) + v(en_i50) + v(en_i51) + v(en_i52) + v(en_i53) +
+ v(en_i54) + v(en_i55) + v(en_i56) + v(en_i57) + v(en_i58) + v(en_i59) +
+ v(en_i60) + v(en_i61) + v(en_i62)
+ ) / {vdd}
bcount_q count_q 0 v=(
+ v(en_q0) + v(en_q1) + v(en_q2) + v(en_q3) + v(en_q4) + v(en_q5) +
+ v(en_q6) + v(en_q7) + v(en_q8) + v(en_q9) + v(en_q10) + v(en_q11) +
+ v(en_q12) + v(en_q13) + v(en_q14) + v(en_q15) + v(en_q16) + v(en_q17) +
+ v(en_q18) + v(en_q19) + v(en_q20) + v(en_q21) + v(en_q22) + v(en_q23) +
+ v(en_q24) + v(en_q25) + v(en_q26) + v(en_q27) + v(en_q28) + v(en_q29) +
+ v(en_q30) + v(en_q31) + v(en_q32) + v(en_q33) + v(en_q34) + v(en_q35) +
+ v(en_q36) + v(en_q37) + v(en_q38) + v(en_q39) + v(en_q40) + v(en_q41) +
+ v(en_q42) + v(en_q43) + v(en_q44) + v(en_q45) + v(en_q46) + v(en_q47) +
+ v(en_q48) + v(en_q49) + v(en_q50) + v(en_q51) + v(en_q52) + v(en_q53) +
+ v(en_q54) + v(en_q55) + v(en_q56) + v(en_q57) + v(en_q58) + v(en_q59) +
+ v(en_q60) + v(en_q61) + v(en_q62)
+ ) / {vdd}
bgaps gaps 0 v=(
+ max(v(en_i1)-v(en_i0),0) + max(v(en_i2)-v(en_i1),0) + max(v(en_i3)-v(en_i2),0) + max(v(en_i4)-v(en_i3),0) +
+ max(v(en_i5)-v(en_i4),0) + max(v(en_i6)-v(en_i5),0) + max(v(en_i7)-v(en_i6),0) + max(v(en_i8)-v(en_i7),0) +
+ max(v(en_i9)-v(en_i8),0) + max(v(en_i10)-v(en_i9),0) + max(v(en_i11)-v(en_i10),0) + max(v(en_i12)-v(en_i11),0) +
+ max(v(en_i13)-v(en_i12),0) + max(v(en_i14)-v(en_i13),0) + max(v(en_i15)-v(en_i14),0) + max(v(en_i16)-v(en_i15),0) +
+ max(v(en_i17)-v(en_i16),0) + max(v(en_i18)-v(en_i17),0) + max(v(en_i19)-v(en_i18),0) + max(v(en_i20)-v(en_i19),0) +
+ max(v(en_i21)-v(en_i20),0) + max(v(en_i22)-v(en_i21),0) + max(v(en_i23)-v(en_i22),0) + max(v(en_i24)-v(en_i23),0) +
+ max(v(en_i25)-v(en_i24),0) + max(v(en_i26)-v(en_i25),0) + max(v(en_i27)-v(en_i26),0) + max(v(en_i28)-v(en_i27),0) +
+ max(v(en_i29)-v(en_i28),0) + max(v(en_i30)-v(en_i29),0) + max(v(en_i31)-v(en_i30),0) + max(v(en_i32)-v(en_i31),0) +
+ max(v(en_i33)-v(en_i32),0) + max(v(en_i34)-v(en_i33),0) + max(v(en_i35)-v(en_i34),0) + max(v(en_i36)-v(en_i35),0) +
+ max(v(en_i37)-v(en_i36),0) + max(v(en_i38)-v(en_i37),0) + max(v(en_i39)-v(en_i38),0) + max(v(en_i40)-v(en_i39),0) +
+ max(v(en_i41)-v(en_i40),0) + max(v(en_i42)-v(en_i41),0) + max(v(en_i43)-v(en_i42),0) + max(v(en_i44)-v(en_i43),0) +
+ max(v(en_i45)-v(en_i44),0) + max(v(en_i46)-v(en_i45),0) + max(v(en_i47)-v(en_i46),0) + max(v(en_i48)-v(en_i47),0) +
+ max(v(en_i49)-v(en_i48),0) + max(v(en_i50)-v(en_i49),0) + max(v(en_i51)-v(en_i50),0) + max(v(en_i52)-v(en_i51),0) +
+ max(v(en_i53)-v(en_i52),0) + max(v(en_i54)-v(en_i53),0) + max(v(en_i55)-v(en_i54),0) + max(v(en_i56)-v(en_i55),0) +
+ max(v(en_i57)-v(en_i56),0) + max(v(en_i58)-v(en_i57),0) + max(v(en_i59)-v(en_i58),0) + max(v(en_i60)-v(en_i59),0) +
+ max(v(en_i61)-v(en_i60),0) + max(v(en_i62)-v(en_i61),0) + max(v(en_q1)-v(en_q0),0) + max(v(en_q2)-v(en_q1),0) +
+ max(v(en_q3)-v(en_q2),0) + max(v(en_q4)-v(en_q3),0) + max(v(en_q5)-v(en_q4),0) + max(v(en_q6)-v(en_q5),0) +
+ max(v(en_q7)-v(en_q6),0) + max(v(en_q8)-v(en_q7),0) + max(v(en_q9)-v(en_q8),0) + max(v(en_q10)-v(en_q9),0) +
+ max(v(en_q11)-v(en_q10),0) + max(v(en_q12)-v(en_q11),0) + max(v(en_q13)-v(en_q12),0) + max(v(en_q14)-v(en_q13),0) +
+ max(v(en_q15)-v(en_q14),0) + max(v(en_q16)-v(en_q15),0) + max(v(en_q17)-v(en_q16),0) + max(v(en_q18)-v(en_q17),0) +
+ max(v(en_q19)-v(en_q18),0) + max(v(en_q20)-v(en_q19),0) + max(v(en_q21)-v(en_q20),0) + max(v(en_q22)-v(en_q21),0) +
+ max(v(en_q23)-v(en_q22),0) + max(v(en_q24)-v(en_q23),0) + max(v(en_q25)-v(en_q24),0) + max(v(en_q26)-v(en_q25),0) +
+ max(v(en_q27)-v(en_q26),0) + max(v(en_q28)-v(en_q27),0) + max(v(en_q29)-v(en_q28),0) + max(v(en_q30)-v(en_q29),0) +
+ max(v(en_q31)-v(en_q30),0) + max(v(en_q32)-v(en_q31),0) + max(v(en_q33)-v(en_q32),0) + max(v(en_q34)-v(en_q33),0) +
+ max(v(en_q35)-v(en_q34),0) + max(v(en_q36)-v(en_q35),0) + max(v(en_q37)-v(en_q36),0) + max(v(en_q38)-v(en_q37),0) +
+ max(v(en_q39)-v(en_q38),0) + max(v(en_q40)-v(en_q39),0) + max(v(en_q41)-v(en_q40),0) + max(v(en_q42)-v(en_q41),0) +
+ max(v(en_q43)-v(en_q42),0) + max(v(en_q44)-v(en_q43),0) + max(v(en_q45)-v(en_q44),0) + max(v(en_q46)-v(en_q45),0) +
+ max(v(en_q47)-v(en_q46),0) + max(v(en_q48)-v(en_q47),0) + max(v(en_q49)-v(en_q48),0) + max(v(en_q50)-v(en_q49),0) +
+ max(v(en_q51)-v(en_q50),0) + max(v(en_q52)-v(en_q51),0) + max(v(en_q53)-v(en_q52),0) + max(v(en_q54)-v(en_q53),0) +
+ max(v(en_q55)-v(en_q54),0) + max(v(en_q56)-v(en_q55),0) + max(v(en_q57)-v(en_q56),0) + max(v(en_q58)-v(en_q57),0) +
+ max(v(en_q59)-v(en_q58),0) + max(v(en_q60)-v(en_q59),0) + max(v(en_q61)-v(en_q60),0) + max(v(en_q62)-v(en_q61),0)
+ ) / {vdd}

.tran 100p {12*tclk}

* Outputs one period after each slot starts
.meas tran count_i_0  find v(count_i)             at={tclk}
.meas tran count_q_0  find v(count_q)             at={tclk}
.meas tran sign_i_0   find par('v(sign_i)/{vdd}') at={tclk}
.meas tran sign_q_0   find par('v(sign_q)/{vdd}') at={tclk}
.meas tran range_0    find par('v(range)/{vdd}')  at={tclk}

.meas tran count_i_1  find v(count_i)             at={3*tclk}
.meas tran count_q_1  find v(count_q)             at={3*tclk}
.meas tran sign_i_1   find par('v(sign_i)/{vdd}') at={3*tclk}
.meas tran sign_q_1   find par('v(sign_q)/{vdd}') at={3*tclk}
.meas tran range_1    find par('v(range)/{vdd}')  at={3*tclk}

.meas tran count_i_2  find v(count_i)             at={5*tclk}
.meas tran count_q_2  find v(count_q)             at={5*tclk}
.meas tran sign_i_2   find par('v(sign_i)/{vdd}') at={5*tclk}
.meas tran sign_q_2   find par('v(sign_q)/{vdd}') at={5*tclk}
.meas tran range_2    find par('v(range)/{vdd}')  at={5*tclk}

.meas tran count_i_3  find v(count_i)             at={7*tclk}
.meas tran count_q_3  find v(count_q)             at={7*tclk}
.meas tran sign_i_3   find par('v(sign_i)/{vdd}') at={7*tclk}
.meas tran sign_q_3   find par('v(sign_q)/{vdd}') at={7*tclk}
.meas tran range_3    find par('v(range)/{vdd}')  at={7*tclk}

.meas tran count_i_4  find v(count_i)             at={9*tclk}
.meas tran count_q_4  find v(count_q)             at={9*tclk}
.meas tran sign_i_4   find par('v(sign_i)/{vdd}') at={9*tclk}
.meas tran sign_q_4   find par('v(sign_q)/{vdd}') at={9*tclk}
.meas tran range_4    find par('v(range)/{vdd}')  at={9*tclk}

.meas tran count_i_5  find v(count_i)             at={11*tclk}
.meas tran count_q_5  find v(count_q)             at={11*tclk}
.meas tran sign_i_5   find par('v(sign_i)/{vdd}') at={11*tclk}
.meas tran sign_q_5   find par('v(sign_q)/{vdd}') at={11*tclk}
.meas tran range_5    find par('v(range)/{vdd}')  at={11*tclk}

.meas tran gaps_max max v(gaps) from={2*tclk} to={12*tclk}

* First capture after reset, clock to bit 0
.meas tran clock_to_output trig v(clk_code) val={vdd/2} rise=3
+ targ v(en_i0) val={vdd/2} rise=1

* Figures off their expected values by more than a quarter
.meas tran mismatches param='
+ (abs(count_i_0-0) > 0.25) + (abs(count_q_0-0) > 0.25) + (abs(sign_i_0-0) > 0.25) + (abs(sign_q_0-0) > 0.25) + (abs(range_0-1) > 0.25) +
+ (abs(count_i_1-63) > 0.25) + (abs(count_q_1-63) > 0.25) + (abs(sign_i_1-0) > 0.25) + (abs(sign_q_1-1) > 0.25) + (abs(range_1-1) > 0.25) +
+ (abs(count_i_2-31) > 0.25) + (abs(count_q_2-0) > 0.25) + (abs(sign_i_2-0) > 0.25) + (abs(sign_q_2-0) > 0.25) + (abs(range_2-1) > 0.25) +
+ (abs(count_i_3-1) > 0.25) + (abs(count_q_3-32) > 0.25) + (abs(sign_i_3-1) > 0.25) + (abs(sign_q_3-0) > 0.25) + (abs(range_3-1) > 0.25) +
+ (abs(count_i_4-0) > 0.25) + (abs(count_q_4-17) > 0.25) + (abs(sign_i_4-0) > 0.25) + (abs(sign_q_4-0) > 0.25) + (abs(range_4-0) > 0.25) +
+ (abs(count_i_5-42) > 0.25) + (abs(count_q_5-1) > 0.25) + (abs(sign_i_5-1) > 0.25) + (abs(sign_q_5-1) > 0.25) + (abs(range_5-0) > 0.25) +
+ (gaps_max > 0.25)'

.control
run
* ngspice prints no CPU time as name = value, so read it from /proc
echo cpu_seconds = `awk 'BEGIN { "getconf CLK_TCK" | getline tick; pid = "self"; do { file = "/proc/" pid "/stat"; getline line < file; close(file); split(line, field); pid = field[4] } while (field[2] != "(ngspice)" && pid > 1); print (field[14] + field[15]) / tick }'`
* Quit here, or batch mode runs the analysis again without the co-simulation
quit
.endc

.end
