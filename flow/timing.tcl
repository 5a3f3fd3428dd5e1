# Routed control at the slow and fast library corners, 5 % derate
define_corners slow fast
foreach corner {slow fast} {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb

# wires with the kit's maximum RC at the slow corner and its minimum at the fast one
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
foreach {corner rc} {slow max fast min} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules.$rc.calibre
    write_spef $::env(RESULTS_DIR)/$::env(DESIGN_NAME)_$rc.spef
    read_spef -corner $corner $::env(RESULTS_DIR)/$::env(DESIGN_NAME)_$rc.spef
}

# The SDC sets the same derate for the flow's repairs. It is set again here so that the figures
# never rest on the SDC alone.
set ::clock_tree_built 1
source $::env(TWISQ_CTRL_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {![check_setup -verbose]} {
    error "the constraints leave paths untimed"
}

foreach corner {slow fast} {
    foreach {check side} {setup max hold min} {
        report_checks -corner $corner -path_delay $side -group_path_count 3 -fields {slew cap fanout} -digits 3
        set slack [worst_slack -corner $corner -$side]
        if {abs($slack) > 1e6} {
            error "no $check path at the $corner corner"
        }
        puts [format "%s_slack_%s_ns = %.3f" $check $corner $slack]
    }
}
