define_corners slow fast
foreach file $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $file
}
foreach file $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $file
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

check_setup -verbose > $::env(STA_DIR)/check_setup.rpt

# the flow's own report gives setup at slow and hold at fast only
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -digits 4 > $::env(STA_DIR)/${corner}_max.rpt
  report_checks -path_delay min -scenes $corner -digits 4 > $::env(STA_DIR)/${corner}_min.rpt
}
