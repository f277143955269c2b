* bias_ac  path isolation and common-mode settling of hydrac_bias
* ============================================================================
* bias_ac.spice  path isolation and settling of the bias filters
* ============================================================================
* A 1 A test current into vbias_i reads the isolation as v(vbias_i) over
* v(vbias_q). The same current into both paths reads the common-mode
* impedance that the tails' charge step sees, whose corner gives the
* recovery time constant. A third current reads the vcasc line the same way.

vvdd  vdd  0    {vdd}
iiref vdd  iref 50u
riref vdd  iref 1meg

xbias iref vbias_i vbias_q vcasc vdd 0 hydrac_bias

itest_i 0 vbias_i dc 0 ac 1
itest_q 0 vbias_q dc 0 ac 0
itest_c 0 vcasc   dc 0 ac 0

.control
op
let vbias_v     = v(vbias_i)
let bias_ua     = -i(vvdd)*1e6
print vbias_v bias_ua

* isolation between the paths
ac dec 100 100k 10g
let isolation = db(v(vbias_i)/v(vbias_q))
meas ac isolation_868m_db find isolation at=868e6
meas ac isolation_434m_db find isolation at=434e6

* common-mode impedance and its corner
alter @itest_q[acmag] = 1
ac dec 100 100k 10g
let z_cm = mag(v(vbias_i))
meas ac z_cm_ohm find z_cm at=100k
let z_corner = z_cm_ohm/sqrt(2)
meas ac f_corner_hz when z_cm=z_corner fall=1
let tau_ns = 1e9/(2*pi*f_corner_hz)
print tau_ns
meas ac z_cm_868m_ohm find z_cm at=868e6

* vcasc line impedance and its corner
alter @itest_i[acmag] = 0
alter @itest_q[acmag] = 0
alter @itest_c[acmag] = 1
ac dec 100 100k 10g
let z_casc = mag(v(vcasc))
meas ac z_casc_ohm find z_casc at=100k
let z_casc_corner = z_casc_ohm/sqrt(2)
meas ac f_casc_hz when z_casc=z_casc_corner fall=1
let casc_tau_ns = 1e9/(2*pi*f_casc_hz)
let vcasc_v = v(vcasc)
print casc_tau_ns
quit
.endc
.end
