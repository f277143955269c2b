# ============================================================================
# power.tcl  Routed decoder power at the typical Liberty view
# ============================================================================

set results $::env(FLOW_RESULTS)
set out     $::env(POWER_DIR)

read_db      $results/6_final.odb
read_liberty $::env(POWER_LIB)
read_spef    $results/6_final.spef

set ::clock_tree_built 1
source $::env(DECODER_SDC)

# Activity
# Each code bit toggles with probability one half at every clk_code edge, as
# a new random code every period would make it. Reset and range are held.
set code_ports [get_ports {code_i[*] code_q[*]}]
set held_ports [get_ports {rst_n range_full}]
set_power_activity -input_ports $code_ports -activity 0.5 -duty 0.5
set_power_activity -input_ports $held_ports -activity 0.0 -duty 1.0

# Report
report_power -digits 6 > $out/power.rpt

# The total is read back from the report itself, so that a report OpenSTA
# could not write gives no figure.
set total ""
set report [open $out/power.rpt]
while {[gets $report line] >= 0} {
  if {[lindex $line 0] eq "Total" && [llength $line] >= 5} {
    set total [lindex $line 4]
  }
}
close $report
if {![string is double -strict $total]} {
  error "no total in $out/power.rpt"
}
puts "power total_w $total"
