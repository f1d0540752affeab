# Pre-layout timing of the lane slice alone, or of the top with its 17 slices'
# netlists, at one corner: ideal clocks, the SDC's derate and the buffering
# that repair_design adds before placement. Runs in openroad; reads from the
# environment KHODIE_LIBS, KHODIE_NETLISTS (the slice's netlist first when the
# top is timed), KHODIE_DESIGN, KHODIE_SDC, KHODIE_REPORT and KHODIE_FIGURES,
# where it writes the worst slacks as name = value lines.
set platform $::env(FLOW_HOME)/platforms/asap7
read_lef $platform/lef/asap7_tech_1x_201209.lef
read_lef $platform/lef/asap7sc7p5t_28_R_1x_220121a.lef
foreach lib $::env(KHODIE_LIBS) { read_liberty $lib }
foreach netlist $::env(KHODIE_NETLISTS) { read_verilog $netlist }
link_design $::env(KHODIE_DESIGN)
read_sdc $::env(KHODIE_SDC)
initialize_floorplan -utilization 40 -aspect_ratio 1 -core_space 2 -site asap7sc7p5t
source $platform/setRC.tcl

# Gain-based buffering before placement. The flat netlist comes out of one
# ABC run that buffers its broadcast nets; here the slice boundary cuts them,
# and plain repair_design adds no buffer to an unplaced netlist.
set_dont_use {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*}
set_max_fanout 24 [current_design]
repair_design -pre_placement

set report $::env(KHODIE_REPORT)
report_worst_slack -max -digits 1 > $report
report_worst_slack -min -digits 1 >> $report
report_tns -digits 1 >> $report
report_checks -path_delay max -group_path_count 20 -endpoint_path_count 1 -unique_paths_to_endpoint -format end -digits 1 >> $report
report_checks -path_delay max -group_path_count 3 -digits 1 >> $report
report_checks -path_delay min -group_path_count 3 -digits 1 >> $report

# The slice a pin lies in, or "top" for the top's own logic and ports.
proc part_of {pin} {
  if {[regexp {^g_slice\[(\d+)\]\.u_slice/} [get_full_name $pin] -> lane]} { return $lane }
  return top
}

# Worst slack of the paths that stay within one slice, and of the others,
# which start or end in the top or cross from one slice to another.
proc worst_slacks {side} {
  set worst [dict create slice {} top {}]
  foreach path [find_timing_paths -path_delay $side -group_path_count 1000000 -endpoint_path_count 1] {
    set start [part_of [get_property $path startpoint]]
    set class [expr {$start ne "top" && $start eq [part_of [get_property $path endpoint]] ? "slice" : "top"}]
    set slack [get_property $path slack]
    set now [dict get $worst $class]
    if {$now eq "" || $slack < $now} { dict set worst $class $slack }
  }
  return $worst
}

set out [open $::env(KHODIE_FIGURES) w]
foreach side {max min} name {setup hold} {
  dict for {class slack} [worst_slacks $side] {
    if {$slack ne ""} { puts $out "${name}_slack_$class = [format %.1f $slack]" }
  }
}
close $out
exit
