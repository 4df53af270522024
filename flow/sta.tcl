# Corner timing of the routed sequencer

set corner  $::env(STA_CORNER)
set results $::env(STA_RESULTS)

# load one Liberty, the routed netlist and its extracted parasitics
read_liberty $::env(STA_LIB)
read_verilog $results/6_final.v
link_design issra_sequencer
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# check that every driven net is annotated
# The tree builder's dummy clock loads drive no net, so their outputs are the only
# unannotated drivers allowed.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
set listed 0
foreach line [split $annotation "\n"] {
  if { [regexp {^Found (\d+) (partially )?unannotated drivers} $line -> count partial] } {
    set listed 1
    continue
  }
  set pin [string trim $line]
  if { $listed && $pin ne "" } {
    set net [get_nets -quiet -of_objects [get_pins $pin]]
    if { $net ne "" && $net ne "NULL" } {
      puts "error: net [get_full_name $net] has no parasitics"
      exit 1
    }
  }
}
if { !$listed } {
  puts "error: no parasitic annotation report"
  exit 1
}

# report the paths behind the figures
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# print the worst slack of each kind
foreach {kind delay} {setup max hold min} {
  set ends [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack]
  if { [llength $ends] == 0 } {
    puts "no $kind path at the $corner corner"
    continue
  }
  set worst [lindex $ends 0]
  puts "worst $kind check at $corner: [get_full_name [$worst pin]] ([$worst check_role])"
  puts [format "%s_slack_%s_ns = %.4f" $kind $corner [get_property $worst slack]]
}
