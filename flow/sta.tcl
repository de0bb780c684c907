# sta.tcl: OpenSTA in OpenROAD on trim_sar's final design, one Liberty corner a session
# (flow/run.sh runs it once for each corner). Reads the flow's final database, its extracted SPEF
# and its SDC (flow/trim_sar.sdc as the flow wrote it back, with the clock gate's pin by name),
# applies the 5% derate, and prints the worst setup and hold slack with the paths behind them.
#
# Environment: STA_RESULTS (the flow's results folder), STA_CORNER (a name for the log),
# STA_LIBS (the corner's Liberty files).

foreach name {STA_RESULTS STA_CORNER STA_LIBS} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts "sta: $name is not set"
    exit 1
  }
}
set results $::env(STA_RESULTS)
set corner $::env(STA_CORNER)

foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
# The derate again, whatever the SDC as written back holds: 5% on cell and net delays.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# Recovery and removal (RST_N's release) and the clock gate's check are timed.
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

puts "=== sta: corner $corner"
puts "=== check_setup (unconstrained endpoints, missing clocks, loops)"
check_setup -verbose
puts "=== clocks"
report_clock_properties
puts "=== worst setup-type paths (setup, recovery, clock gating, outputs)"
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
puts "=== worst hold-type paths (hold, removal, clock gating, outputs)"
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
puts "=== recovery and removal at the registers RST_N clears"
report_checks -to [get_pins -hierarchical */RESET_B] -path_delay max -digits 3
report_checks -to [get_pins -hierarchical */RESET_B] -path_delay min -digits 3
puts "=== the clock gate of CLKC (data check of its enable against clk at the gate)"
set gate_out [get_property [get_clocks clkc] sources]
set gate [get_cells -of_objects $gate_out]
set gate_en ""
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
  if {[llength [get_property $pin clocks]] == 0} { set gate_en $pin }
}
if { $gate_en eq "" } {
  puts "sta: no enable pin found on CLKC's gate [get_full_name $gate]"
  exit 1
}
report_checks -to $gate_en -path_delay min_max -format full_clock_expanded -digits 3
set gate_setup [get_property $gate_en slack_max]
set gate_hold [get_property $gate_en slack_min]
if { ![string is double -strict $gate_setup] || ![string is double -strict $gate_hold]
     || abs($gate_setup) > 1e6 || abs($gate_hold) > 1e6 } {
  puts "sta: the clock gate's check is missing at [get_full_name $gate_en] ($gate_setup, $gate_hold)"
  exit 1
}
puts "sta: CLKC's gate [get_full_name $gate] ([get_property $gate ref_name]): enable setup slack\
  $gate_setup ns, hold slack $gate_hold ns"
puts "=== clock latency: clk at the registers"
report_clock_latency
puts "=== CLKC from its gate to its port (a clock: no output delay)"
report_checks -unconstrained -to [get_ports clkc] -path_delay min_max -format full_clock_expanded -digits 3
puts "=== electrical limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators

# One line each for flow/run.sh to read.
# worst_slack_cmd gives seconds; format_time gives the Liberty's unit, ns.
puts "sta_result corner $corner setup_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "sta_result corner $corner hold_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
