* supply_ac  core supply impedance with the bond wires
* ============================================================================
* supply_ac.spice  core supply impedance with the bond wires
* ============================================================================
* The core's own switching load is left out, so the decoupling alone sets
* the resonance. A 1 A test current from vss into vdd reads |Z| in ohm.
* The bond wires are those of the transmitter fixture.
.include ../circuits/hydrac_top.spice

vvdd  vdd_src 0      {vdd}
rvdd  vdd_src vdd_pk 0.1
lvdd  vdd_pk  vdd    1n
rvss1 vss     vss_w1 0.1
lvss1 vss_w1  0      1n
rvss2 vss     vss_w2 0.1
lvss2 vss_w2  0      1n
itest vss     vdd    dc 0 ac 1

xdecap vdd vss hydrac_decap

.control
ac dec 200 10meg 5g
let z_supply = mag(v(vdd)-v(vss))
meas ac z_peak_ohm max z_supply
quit
.endc
.end
