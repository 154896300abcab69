# =============================================================================
# figures.tcl  slack and power of the routed block at one Liberty corner
# =============================================================================
# Run as openroad -no_init -exit figures.tcl with AMETAP_LIB (one Liberty file), AMETAP_ODB,
# AMETAP_SPEF, AMETAP_SDC and AMETAP_OUT (a path prefix) set. It writes AMETAP_OUT.slack.txt,
# AMETAP_OUT.power.json and AMETAP_OUT.paths.txt, which benches/flow.py reads.
foreach name {AMETAP_LIB AMETAP_ODB AMETAP_SPEF AMETAP_SDC AMETAP_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "figures.tcl: $name is not set"
    }
}
set out $::env(AMETAP_OUT)
foreach suffix {slack.txt power.json paths.txt} {
    file delete -force $out.$suffix
}

# ---- design at this corner
read_liberty $::env(AMETAP_LIB)
read_db      $::env(AMETAP_ODB)
read_sdc     $::env(AMETAP_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(AMETAP_SPEF)

# ---- activity
# up flips about every other edge while the loop dithers; rst_n and the registers hold.
set_power_activity -input -activity 0.0
set_power_activity -input_ports [get_ports up] -activity 0.5

# ---- slack
report_worst_slack -max -digits 4                                       >  $out.slack.txt
report_worst_slack -min -digits 4                                       >> $out.slack.txt
report_check_types -max_slew -max_capacitance -max_fanout -violators    >> $out.slack.txt

# ---- power
report_power -digits 6 -format json                                     >  $out.power.json

# ---- worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3     >  $out.paths.txt
report_checks -path_delay min -format full_clock_expanded -digits 3     >> $out.paths.txt
