# Routed rx_logic at one corner

proc need_env {name} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "report_corner: $name is not set"
    exit 1
  }
  return $::env($name)
}

set results [need_env FLOW_RESULTS]
set corner [need_env FLOW_CORNER]
set out [need_env FLOW_OUT]
set rc_scale [need_env FLOW_RC_SCALE]

# Load the routed design with this corner's Liberty alone
foreach lib [need_env FLOW_LIBS] {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc

# Extract, scaled to the corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file [need_env RCX_RULES]
adjust_rc -res_factor $rc_scale -cc_factor $rc_scale -gndc_factor $rc_scale
write_spef $out/rx_logic_$corner.spef
read_spef $out/rx_logic_$corner.spef
file delete -force rx_logic.totCap

set_propagated_clock [all_clocks]

if { [need_env FLOW_MODE] eq "timing" } {
  # Worst endpoint of every group, with a 5% derate
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  report_checks -path_delay max -group_path_count 1 -format end -digits 4 > $out/slack_$corner.rpt
  report_checks -path_delay min -group_path_count 1 -format end -digits 4 >> $out/slack_$corner.rpt
  report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $out/paths_$corner.rpt
  report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 >> $out/paths_$corner.rpt
} else {
  # Set clk250 at 250 MHz, random front-end words, register bus idle and reset released
  set_power_activity -input -density 0
  set_power_activity -input_ports [get_ports {den[*] don[*] een[*] eon[*]}] -activity 0.5
  set_power_activity -input_ports [get_ports rst_n] -density 0 -duty 1.0
  report_power -digits 4 > $out/power_$corner.rpt
}
