read_db $::env(SCITAP_ODB)
define_corners slow fast
foreach lib $::env(SCITAP_SLOW_LIB) { read_liberty -corner slow $lib }
foreach lib $::env(SCITAP_FAST_LIB) { read_liberty -corner fast $lib }
set ::clock_tree_built 1
read_sdc $::env(SCITAP_SDC)
if {![file exists $::env(SCITAP_SPEF)]} {
    error "no extracted parasitics: $::env(SCITAP_SPEF)"
}
read_spef -corner slow $::env(SCITAP_SPEF)
read_spef -corner fast $::env(SCITAP_SPEF)

# every path constrained
check_setup -verbose

set out [open $::env(SCITAP_TIMING) w]
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        report_checks -path_delay $delay -scenes $corner -fields {slew cap fanout} -digits 3
        set paths [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack \
                       -group_path_count 1]
        if {[llength $paths] == 0} { error "no $check path at $corner" }
        set slack [get_property [lindex $paths 0] slack]
        foreach p $paths { set slack [expr {min($slack, [get_property $p slack])}] }
        puts $out "slack $corner $check [format %.4f $slack]"
    }
}
close $out
report_design_area
