* tx_quadrants  full-code carrier at the four quadrant codes
* ============================================================================
* tx_quadrants.spice  full-code carrier at the four quadrant codes
* ============================================================================
* Segment k holds its code for seg<k>_h clk_code periods (4 carrier periods
* each) from its capture edge, as hydrac.rf expects for the bench.
* The figures come from python3 -m hydrac.rf on the waveform written here.
.include tx_fixture.spice

* ----------------------------------------------------------------------------
* Segments
* ----------------------------------------------------------------------------
* first clk_code rise after reset, from the counter start state in tx_run
.param t_capture = 5.32n
.param seg1_i = 63   seg1_q = 63   seg1_r = 1
.param seg2_i = -63  seg2_q = 63   seg2_r = 1
.param seg3_i = -63  seg3_q = -63  seg3_r = 1
.param seg4_i = 63   seg4_q = -63  seg4_r = 1
.param seg5_i = 63   seg5_q = -63  seg5_r = 1
.param seg6_i = 63   seg6_q = -63  seg6_r = 1
.param seg1_h = 3   seg2_h = 3   seg3_h = 3   seg4_h = 3   seg5_h = 3
.param t_stop = {t_capture + (seg1_h+seg2_h+seg3_h+seg4_h)*t_code + 1n}

.include tx_run.spice
.end
