# ----------------------------------------------------------------------------
# sta.tcl   OpenSTA timing of the mapped control logic
# ----------------------------------------------------------------------------

set netlist  $::env(TIMING_NETLIST)
set liberty  $::env(TIMING_LIBERTY)
set sdc      $::env(TIMING_SDC)
set reports  $::env(TIMING_REPORTS)

# ---------------------------------------------------------------- design
read_liberty $liberty
read_verilog $netlist
link_design synth_ctrl
read_sdc $sdc

# ---------------------------------------------------------------- reports
# One path per group and check, the worst of each.
report_checks -path_delay max -group_path_count 1 -digits 3 > $reports.setup
report_checks -path_delay min -group_path_count 1 -digits 3 > $reports.hold

# Every endpoint that fails setup or hold
report_checks -path_delay min_max -group_path_count 100000 -endpoint_path_count 1 \
    -format end -slack_max 0.0 -digits 3 > $reports.violations

# Unconstrained inputs, outputs and endpoints
check_setup -verbose > $reports.checks
