* tx_settle_quadrants  turn-on and three sign steps, 16-period holds
* ============================================================================
* tx_settle_quadrants.spice  turn-on and three sign steps, 16-period holds
* ============================================================================
* Each segment holds its code for 16 carrier periods, and periods 13 to 16
* stand as the settled carrier for the windows of shorter holds.
* The figures come from python3 -m hydrac.settle tx_settle_quadrants on the
* waveform written here.
.include tx_fixture.spice

* ----------------------------------------------------------------------------
* Segments
* ----------------------------------------------------------------------------
* first clk_code rise after reset, from the counter start state in tx_run
.param t_capture = 5.32n
.param seg1_i = 63   seg1_q = 63   seg1_r = 1   seg1_h = 4
.param seg2_i = -63  seg2_q = 63   seg2_r = 1   seg2_h = 4
.param seg3_i = -63  seg3_q = -63  seg3_r = 1   seg3_h = 4
.param seg4_i = 63   seg4_q = -63  seg4_r = 1   seg4_h = 4
.param seg5_i = 63   seg5_q = -63  seg5_r = 1   seg5_h = 4
.param seg6_i = 63   seg6_q = -63  seg6_r = 1

* The run stops 1 ns after the last window, because the capture edges of
* the slow corner come later.
.param t_stop = {t_capture + (seg1_h+seg2_h+seg3_h+seg4_h)*t_code + 1n}

.include tx_run.spice
.end
