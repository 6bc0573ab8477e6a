# ------------------------------------------------------------------------------
#  kaimir_seq_sta.tcl  Derated sign-off timing at one corner
# ------------------------------------------------------------------------------
# ---- Design ------------------------------------------------------------------
read_liberty $::env(STA_LIBERTY)
read_db      $::env(STA_ODB)
read_sdc     $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(STA_SPEF)

# ---- Derate ------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Worst slack -------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "STA corner $::env(STA_CORNER)"
puts "STA setup_ns [format %.4f [sta::worst_slack -max]]"
puts "STA hold_ns [format %.4f [sta::worst_slack -min]]"
