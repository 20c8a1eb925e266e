#------------------------------------------------------------------------------
# slack.tcl  Worst slack of the routed block at slow and fast
#------------------------------------------------------------------------------
set results $::env(FLOW_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design and libraries
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Figures
set setup ""
set hold ""
foreach corner {slow fast} {
    set corner_setup [sta::worst_slack -corner $corner -max]
    set corner_hold  [sta::worst_slack -corner $corner -min]
    puts [format "corner %-4s setup %8.3f ns  hold %8.3f ns" $corner $corner_setup $corner_hold]
    if {$setup eq "" || $corner_setup < $setup} { set setup $corner_setup }
    if {$hold eq ""  || $corner_hold < $hold}   { set hold $corner_hold }
}
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
