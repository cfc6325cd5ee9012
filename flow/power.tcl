# Counter supply current from the routed design

set results $::env(RESULTS_DIR)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Typical for the switching current, fast and hot for the leakage
define_corners typical leaky
read_liberty -corner typical $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty -corner leaky $lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Clock running, inputs quiet between bursts
set_power_activity -input -activity 0.0

foreach {corner supply} {typical 1.80 leaky 1.95} {
    report_power -corner $corner
    lassign [sta::design_power [sta::find_scene $corner]] internal switching leakage total
    puts "power $corner total_w $total leakage_w $leakage supply_v $supply"
}
