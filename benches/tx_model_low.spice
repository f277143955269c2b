* tx_model_low  full code in low range, for the model
* ============================================================================
* tx_model_low.spice  full code in low range, for the model
* ============================================================================
* One segment, held for seg1_h clk_code periods (4 carrier periods each)
* from its capture edge, as hydrac.rf expects for the bench. The model
* bench compares its low-range (63,63) with it.
.include tx_fixture.spice

* ----------------------------------------------------------------------------
* Segments
* ----------------------------------------------------------------------------
* first clk_code rise after reset, from the counter start state in tx_run.
* Segments 2 to 5 repeat the code and never begin before the run stops.
.param t_capture = 5.32n
.param seg1_i = 63   seg1_q = 63   seg1_r = 0
.param seg2_i = 63   seg2_q = 63   seg2_r = 0
.param seg3_i = 63   seg3_q = 63   seg3_r = 0
.param seg4_i = 63   seg4_q = 63   seg4_r = 0
.param seg5_i = 63   seg5_q = 63   seg5_r = 0
.param seg1_h = 3   seg2_h = 3   seg3_h = 3   seg4_h = 3
.param t_stop = {t_capture + (seg1_h)*t_code + 1n}

.include tx_run.spice
.end
