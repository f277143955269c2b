* array_carrier_q  carrier of the Q array at four codes, and low range
* ============================================================================
* array_carrier_q.spice  carrier of the Q array at four codes, and low range
* ============================================================================
* The Q array drives the balun from ideal 25 % pulses, as the I array does
* in array_carrier. After the four full-range holds the range falls at
* code 63, for the range ratio. The figures come from python3 -m
* hydrac.model on the waveform.
.param drive_i = 0
.param drive_q = 1
.include array_fixture.spice

* ----------------------------------------------------------------------------
* Arrays
* ----------------------------------------------------------------------------
xarr_q drain_p drain_n lo_qp lo_qn range vbias_q vcasc
+ gq0 gq0 gq0 gq0 gq0 gq0 gq0 gq0 gq0 gq0 gq0 gq0 gq0 gq0 gq0 gq0
+ gq1 gq1 gq1 gq1 gq1 gq1 gq1 gq1 gq1 gq1 gq1 gq1 gq1 gq1 gq1 gq1
+ gq2 gq2 gq2 gq2 gq2 gq2 gq2 gq2 gq2 gq2 gq2 gq2 gq2 gq2 gq2 gq2
+ gq3 gq3 gq3 gq3 gq3 gq3 gq3 gq3 gq3 gq3 gq3 gq3 gq3 gq3 gq3
+ vdd vss hydrac_array
xidle_i drain_p drain_n range vbias_i vcasc vdd vss idle_array

* ----------------------------------------------------------------------------
* Holds and range
* ----------------------------------------------------------------------------
* Four holds in full range, the first of 20 periods (8 with every cell off)
* and the others of 8, then code 63 in low range for 12, because the range
* step settles more slowly than a code step.
.param low_hold = 12
.param t_low    = {t_first+3*t_hold}
.param t_stop   = {t_low+low_hold*t_carrier}
vstep   step    0       pwl(0 0 {t_first} 0 {t_first+t_edge} 1 {t_first+t_hold} 1 {t_first+t_hold+t_edge} 2
+                           {t_first+2*t_hold} 2 {t_first+2*t_hold+t_edge} 3 {t_low} 3 {t_low+t_edge} 4)
vrange  range_src 0     pwl(0 {vdd} {t_low} {vdd} {t_low+t_edge} 0)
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
