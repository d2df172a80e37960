# Figures of the routed block's run, read from the tools' reports. Sourced by block/route.tcl; tests in block/test_figures.py.

# Markers in the detailed router's DRC report (-output_drc). An empty report is 0; a missing one, or text with no
# marker in it, is an error.
proc router_violations {path} {
    if {![file exists $path]} {
        error "no detailed-route report at $path"
    }
    set report [open $path]
    set text [read $report]
    close $report
    set markers [regexp -all -line {^\s*violation type:} $text]
    if {$markers == 0 && [string trim $text] ne ""} {
        error "$path holds no 'violation type:' line, so it is no detailed-route report"
    }
    return $markers
}

# Sum of the net lengths (um) in a report_wire_length -file report: a header, then "tool net length pins" a line.
proc wire_length_um {path} {
    if {![file exists $path]} {
        error "no wire-length report at $path"
    }
    set report [open $path]
    set lines [split [string trim [read $report]] "\n"]
    close $report
    if {[string trim [lindex $lines 0]] ne "tool net total_wl #pins"} {
        error "$path does not start with report_wire_length's header"
    }
    set total 0.0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 2]]} {
            error "$path: cannot read the line '$line'"
        }
        set total [expr {$total + [lindex $line 2]}]
    }
    return $total
}
