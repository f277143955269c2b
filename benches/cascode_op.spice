* cascode_op  unit cell operating point at the drain trough
* ============================================================================
* cascode_op.spice  unit cell operating point at the drain trough
* ============================================================================
* One cell, switched on into outp, with outp at the lowest point of its swing.
* The swing is the deepest that the transmitter's own full-code transient
* made at the three corners, vdd_pa less casc_trough_v of tx_quadrants:
* 0.923 V at typical, 0.811 V at slow_cold and 0.995 V at fast_hot. It is
* taken at every corner, so the trough is at or below each corner's own.
.param swing   = 1.0
.param iref_ua = 50

vdd   vdd  0    {vdd}
vpat  pat  0    {vdd_pa-swing}
vpap  pap  0    {vdd_pa+swing}
iiref vdd  irefs {iref_ua*1u}
riref vdd  irefs 1meg
viref irefs iref 0

xbias iref vbias_i vbias_q vcasc vdd 0 hydrac_bias
* lob_p low and en_b low: the p switch is on
xdut  pat pap 0 vdd 0 vdd vbias_i vcasc vdd 0 hydrac_cell

.control
op
let cell_ua        = -i(vpat)*1e6
let iref_in_ua     = i(viref)*1e6
let cell_error_pct = 100*(cell_ua/(4*iref_in_ua) - 1)
let casc_source_v  = v(xdut.csp)
let tail_drain_v   = v(xdut.tail)
let diode_drain_v  = v(xbias.dt1)
let casc_vds_v     = v(pat) - v(xdut.csp)
let casc_margin_v  = casc_vds_v - @m.xdut.xmcp.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
print cell_ua iref_in_ua cell_error_pct casc_source_v tail_drain_v diode_drain_v casc_vds_v casc_margin_v
quit
.endc
.end
