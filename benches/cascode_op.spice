* cascode_op  unit cell operating point at the drain trough
* ============================================================================
* cascode_op.spice  unit cell operating point at the drain trough
* ============================================================================
* One cell, switched on into outp, with outp at the lowest point of its swing.
.param swing = 0.85

vdd   vdd  0    {vdd}
vpat  pat  0    {vdd_pa-swing}
vpap  pap  0    {vdd_pa+swing}
iiref vdd  iref 50u
riref vdd  iref 1meg

xbias iref vbias_i vbias_q vcasc vdd 0 hydrac_bias
xdut  pat pap vdd 0 vdd vdd vbias_i vcasc vdd 0 hydrac_cell

.control
op
let cell_ua        = -i(vpat)*1e6
let casc_source_v  = v(xdut.csp)
let tail_drain_v   = v(xdut.tail)
let casc_vds_v     = v(pat) - v(xdut.csp)
let casc_margin_v  = casc_vds_v - @m.xdut.xmcp.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
print cell_ua casc_source_v tail_drain_v casc_vds_v casc_margin_v
quit
.endc
.end
