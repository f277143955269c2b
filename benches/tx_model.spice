* tx_model  axis codes and two-path codes short of full code, for the model
* ============================================================================
* tx_model.spice  axis codes and two-path codes short of full code, for the model
* ============================================================================
* Segment k holds its code for seg<k>_h clk_code periods (4 carrier periods
* each) from its capture edge, as hydrac.rf expects for the bench. The
* model bench (python3 -m hydrac.model agreement) takes the path gains and
* phases from the axis codes and the drain compression from (63,44) and
* (63,56), and compares its (63,63) in both ranges with the transistors' own.
.include tx_fixture.spice

* ----------------------------------------------------------------------------
* Segments
* ----------------------------------------------------------------------------
* first clk_code rise after reset, from the counter start state in tx_run.
* The axis codes come first and in the order of tx_axes, so that both
* benches take the same step into (0,63).
.param t_capture = 5.32n
.param seg1_i = 63   seg1_q = 0    seg1_r = 1
.param seg2_i = 0    seg2_q = 63   seg2_r = 1
.param seg3_i = 63   seg3_q = 44   seg3_r = 1
.param seg4_i = 63   seg4_q = 56   seg4_r = 1
.param seg5_i = 63   seg5_q = 63   seg5_r = 1
.param seg6_i = 63   seg6_q = 63   seg6_r = 0
.param seg1_h = 3   seg2_h = 2   seg3_h = 2   seg4_h = 2   seg5_h = 2   seg6_h = 3
.param t_stop = {t_capture + (seg1_h+seg2_h+seg3_h+seg4_h+seg5_h+seg6_h)*t_code + 1n}

.include tx_run.spice
.end
