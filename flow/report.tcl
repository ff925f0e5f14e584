set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# same libraries as the flow's corners
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# worst slack of every path group at each corner
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3 > $reports/setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3 > $reports/hold_$corner.rpt
}

check_setup -verbose > $reports/check_setup.rpt
check_antennas -report_file $reports/antennas.rpt
