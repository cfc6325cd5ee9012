# Worst slack at each corner

set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    puts "slack setup $corner [sta::worst_slack -max -corner $corner]"
    puts "slack hold $corner [sta::worst_slack -min -corner $corner]"
}
