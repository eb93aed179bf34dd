# a Tcl error ends Magic with status 0, so every error is caught and turned into status 1
if {[catch {
    set here [file dirname [file normalize [info script]]]
    set netlists [file join [file dirname $here] build]
    source [file join $here rows.tcl]

    # cells, each written to its own GDS with its budget
    source [file join $here krenca_core.tcl]
    source [file join $here krenca_bias.tcl]
    source [file join $here krenca_lna.tcl]

    # the current check: every line, worst first, and the build stops above the limit
    set ratios {}
    foreach load $loads {
        lassign $load what current layer size
        lappend ratios [list [expr {$current / ($size * $limit($layer))}] $what $current $layer $size]
    }
    set ratios [lsort -real -decreasing -index 0 $ratios]
    puts "current check at ff_cold against the kit's average limits at Tj 90 C"
    foreach line $ratios {
        lassign $line ratio what current layer size
        set unit [expr {[string match via* $layer] || $layer eq "mcon" ? "cuts" : "um"}]
        puts [format "  %-32s %-5s %6.2f mA on %6.2f %-4s ratio %.3f" $what $layer $current $size $unit $ratio]
    }
    set worst [lindex $ratios 0]
    puts [format "current check: worst ratio %.3f (%s, %s)" {*}[lrange $worst 0 2]]
    foreach cell {krenca_core krenca_bias krenca_lna} {
        set budget [open $cell.budget a]
        puts $budget [format "current_ratio_worst %.3f" [lindex $worst 0]]
        close $budget
    }
    if {[lindex $worst 0] > 1.0} {
        error [format "current check: %s carries %.2f mA on %s, ratio %.3f over the limit" \
            [lindex $worst 1] [lindex $worst 2] [lindex $worst 3] [lindex $worst 0]]
    }
} problem]} {
    puts stderr "layout: $problem"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
