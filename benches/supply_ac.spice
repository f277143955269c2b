* supply_ac  core supply impedance with the bond wire
* ============================================================================
* supply_ac.spice  core supply impedance with the bond wire
* ============================================================================
* The core's own switching load is left out, so the decoupling alone sets
* the resonance. A 1 A test current into vdd reads |Z| in ohm.
.include ../circuits/hydrac_top.spice

vvdd  vdd_src 0      {vdd}
rvdd  vdd_src vdd_pk 0.1
lvdd  vdd_pk  vdd    1n
itest 0       vdd    dc 0 ac 1

xdecap vdd 0 hydrac_decap

.control
ac dec 200 10meg 5g
let z_supply = mag(v(vdd))
meas ac z_peak_ohm max z_supply
quit
.endc
.end
