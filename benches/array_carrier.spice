* array_carrier  carrier of the I array at codes 16, 32, 48 and 63
* ============================================================================
* array_carrier.spice  carrier of the I array at codes 16, 32, 48 and 63
* ============================================================================
* The I array drives the balun from its own pulse-line drivers, which take
* 25 % pulses from 50 ohm sources in place of the clock generator. The
* figures come from python3 -m hydrac.model on the waveform.
.param drive_i = 1
.param drive_q = 0
.include array_fixture.spice

* ----------------------------------------------------------------------------
* Arrays
* ----------------------------------------------------------------------------
xarr_i drain_p drain_n lo_ip lo_in range vbias_i vcasc
+ gi0 gi0 gi0 gi0 gi0 gi0 gi0 gi0 gi0 gi0 gi0 gi0 gi0 gi0 gi0 gi0
+ gi1 gi1 gi1 gi1 gi1 gi1 gi1 gi1 gi1 gi1 gi1 gi1 gi1 gi1 gi1 gi1
+ gi2 gi2 gi2 gi2 gi2 gi2 gi2 gi2 gi2 gi2 gi2 gi2 gi2 gi2 gi2 gi2
+ gi3 gi3 gi3 gi3 gi3 gi3 gi3 gi3 gi3 gi3 gi3 gi3 gi3 gi3 gi3
+ vdd vss hydrac_array
xidle_q drain_p drain_n range vbias_q vcasc vdd vss idle_array

* ----------------------------------------------------------------------------
* Holds and range
* ----------------------------------------------------------------------------
* Four holds in full range, the first of 20 periods (8 with every cell off)
* and the others of 8.
* The staircase on node step counts the holds, so that the measurement
* finds them in the waveform itself.
.param t_stop = {t_first+3*t_hold}
vstep   step    0       pwl(0 0 {t_first} 0 {t_first+t_edge} 1 {t_first+t_hold} 1 {t_first+t_hold+t_edge} 2
+                           {t_first+2*t_hold} 2 {t_first+2*t_hold+t_edge} 3)
vrange  range_src 0     {vdd}
rrange  range_src range 50

* ----------------------------------------------------------------------------
* Run and waveform
* ----------------------------------------------------------------------------
.tran 50p {t_stop}
.control
set wr_singlescale
set wr_vecnames
save rf step
run
wrdata array_carrier.txt rf step
rusage totiter traniter tranpoints trantime
quit
.endc
.end
