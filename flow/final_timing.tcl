set results $::env(RESULTS_DIR)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A

define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb

# the flow extracts once with nominal rules; each corner gets its own extreme here
foreach {corner rc} {slow max fast min} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $rules.$rc.calibre
  write_spef $results/final_$rc.spef
}

proc read_parasitics {results} {
  read_spef -corner slow $results/final_max.spef
  read_spef -corner fast $results/final_min.spef
}

# The port delays take the mean clock arrival of the routed tree, so the constraints
# are read with the parasitics in place, and the parasitics once more after them
# because a load set after a SPEF is timed wrongly until it is read again.
read_parasitics $results
set ::clock_tree_built 1
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_parasitics $results

check_setup -verbose
report_parasitic_annotation

foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded
  report_checks -corner $corner -path_delay min -format full_clock_expanded
  puts "slack $corner setup [sta::worst_slack -corner $corner -max]"
  puts "slack $corner hold [sta::worst_slack -corner $corner -min]"
}
