# Violations and worst slack of the routed maize_ctrl, for flow/run.sh (openroad -exit report.tcl)

proc fail {message} {
    puts stderr "report.tcl: $message"
    exit 1
}

proc need {path} {
    if {![file readable $path]} { fail "$path is missing" }
    return $path
}

proc read_text {path} {
    set channel [open [need $path]]
    set text [read $channel]
    close $channel
    return $text
}

foreach name {FLOW_RESULTS FLOW_REPORTS FLOW_LOGS FLOW_SDC PDK_ROOT} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set logs $::env(FLOW_LOGS)
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The flow repairs at one slow and one fast corner. Slack is judged at both ends of the
# temperature range for each, because the ss cells at 1.60 V are slower cold than hot.
set corners {
    slow      sky130_fd_sc_hd__ss_n40C_1v60.lib
    slow_hot  sky130_fd_sc_hd__ss_100C_1v60.lib
    fast      sky130_fd_sc_hd__ff_n40C_1v95.lib
    fast_hot  sky130_fd_sc_hd__ff_100C_1v95.lib
}

read_db [need $results/6_final.odb]
define_corners {*}[dict keys $corners]
dict for {corner file} $corners {
    read_liberty -corner $corner [need $library/$file]
}
read_sdc [need $::env(FLOW_SDC)]
read_spef [need $results/6_final.spef]
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# routing DRC
# The router logs its count after every pass, and the last one stands. Its report file is empty
# when that count is zero.
set route_drc ""
foreach line [split [read_text $logs/5_2_route.log] "\n"] {
    regexp {DRT-0199\]\s+Number of violations = (\d+)\.} $line -> route_drc
}
if {$route_drc eq ""} { fail "$logs/5_2_route.log has no final violation count" }
if {$route_drc == 0 && [string trim [read_text $reports/5_route_drc.rpt]] ne ""} {
    fail "$reports/5_route_drc.rpt lists violations that the route log does not count"
}

# layout DRC of the final GDS, by the kit's KLayout deck
set layout_drc [string trim [read_text $reports/6_drc_count.rpt]]
if {![string is digit -strict $layout_drc]} {
    fail "$reports/6_drc_count.rpt holds '$layout_drc', not a count"
}

# antennas, unrouted nets, electrical rules
set antennas [check_antennas]
set unrouted [expr {[design_is_routed] ? 0 : 1}]
set slew [sta::max_slew_violation_count]
set capacitance [sta::max_capacitance_violation_count]

puts "route DRC $route_drc, layout DRC $layout_drc, antenna nets $antennas, unrouted $unrouted,\
      max slew $slew, max capacitance $capacitance"

# worst slack at each corner, derated
set setup ""
set hold ""
dict for {corner file} $corners {
    set corner_setup [sta::worst_slack -max -corner $corner]
    set corner_hold [sta::worst_slack -min -corner $corner]
    puts [format "corner %s (%s): setup slack %.3f ns, hold slack %.3f ns" \
              $corner $file $corner_setup $corner_hold]
    if {$setup eq "" || $corner_setup < $setup} { set setup $corner_setup }
    if {$hold eq "" || $corner_hold < $hold} { set hold $corner_hold }
}

puts "violations = [expr {$route_drc + $layout_drc + $antennas + $unrouted + $slew + $capacitance}]"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
