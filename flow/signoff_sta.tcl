# Timing and idle power of the routed test-mode logic, one Liberty corner a session.
# Reads STA_MODE (setup_hold or idle), LIBERTY, NETLIST, SPEF, SDC and REPORT_DIR from the environment.

set mode $::env(STA_MODE)
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design shuteye_testmode
read_spef $::env(SPEF)

proc count_lines { file pattern } {
  set stream [open $file]
  set count 0
  foreach line [split [read $stream] "\n"] {
    if { [string match $pattern $line] } {
      incr count
    }
  }
  close $stream
  return $count
}

if { $mode == "setup_hold" } {
  read_sdc $::env(SDC)
  set_propagated_clock [all_clocks]

  set reports $::env(REPORT_DIR)
  check_setup -verbose > $reports/check_setup.rpt
  report_checks -path_delay max -group_path_count 5 > $reports/setup.rpt
  report_checks -path_delay min -group_path_count 5 > $reports/hold.rpt
  report_clock_skew > $reports/skew.rpt
  foreach check {max_slew max_capacitance max_fanout min_pulse_width} {
    report_check_types -$check -violators > $reports/$check.rpt
    set violations($check) [count_lines $reports/$check.rpt {*VIOLATED*}]
  }

  # Setup includes recovery and the clock gates' enable; hold includes removal
  puts "setup_slack_ns = [worst_slack -max]"
  puts "hold_slack_ns = [worst_slack -min]"
  foreach check {max_slew max_capacitance max_fanout min_pulse_width} {
    puts "${check}_violations = $violations($check)"
  }
  puts "constraint_problems = [count_lines $reports/check_setup.rpt {?*}]"
} elseif { $mode == "idle" } {
  # Idle: test_en low, so both gates are shut and every register is held
  # cleared, tck stopped and clk running at 32.768 kHz. The arcs through
  # the gates are cut, or the clock would reach the registers behind them.
  set frequency 32768.0
  create_clock -name clk -period [expr 1e9 / $frequency] [get_ports clk]
  set_disable_timing -from CLK -to GCLK [get_cells {clk_gate tck_gate}]
  set_power_activity -global -activity 0 -duty 0.5
  set_power_activity -input -activity 0 -duty 0.5

  # The figure is the cells' leakage and internal power (only clk_gate sees
  # a clock), and the switching of the clk net, pins and wire, at 1.2 V.
  # OpenSTA charges a net's switching to its driver, which for clk is the
  # port, so that term is added here.
  report_power -digits 6 > $::env(REPORT_DIR)/power.rpt
  set stream [open $::env(REPORT_DIR)/power.rpt]
  set power_report [read $stream]
  close $stream
  if { ![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $power_report -> internal switching leakage total] } {
    error "no total in report_power"
  }
  set clk_net [get_nets clk]
  set clk_capacitance [$clk_net capacitance [sta::cmd_scene] max]
  set volts 1.2
  set clk_switching [expr $clk_capacitance * $volts * $volts * $frequency]
  puts "idle_leakage_w = $leakage"
  puts "idle_internal_w = $internal"
  puts "idle_clk_net_w = $clk_switching"
  puts "idle_current_na = [expr ($total + $clk_switching) / $volts * 1e9]"
} else {
  error "unknown STA_MODE $mode"
}
