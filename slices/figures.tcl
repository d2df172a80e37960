# Figures of the routed slice's run, read from OpenROAD's reports. Sourced by slices/route.tcl; tests in
# tests/test_slice_route.py (run in tclsh).

# Sums of a `report_wire_length -net * -detailed_route -verbose -file` report: the header
# "tool net total_wl #pins #vias li1_wl met1_wl ...", then one line a net. Returns a dict of wire_length_um,
# signal_vias and wire_LAYER_um for each LAYER_wl column of the header. A missing report, another header, a line
# that is no number where one is due, or a report of no net is an error.
proc wire_figures {path} {
    if {![file exists $path]} {
        error "no wire-length report at $path"
    }
    set report [open $path]
    set lines [split [string trim [read $report]] "\n"]
    close $report
    set header [lindex $lines 0]
    if {[lrange $header 0 4] ne {tool net total_wl #pins #vias} || [llength $header] < 6} {
        error "$path does not start with the header of report_wire_length -verbose"
    }
    set layers {}
    foreach column [lrange $header 5 end] {
        if {![regexp {^(\w+)_wl$} $column -> layer]} {
            error "$path: header column '$column' is no LAYER_wl"
        }
        lappend layers $layer
    }
    set figures [dict create wire_length_um 0.0 signal_vias 0]
    foreach layer $layers {
        dict set figures wire_${layer}_um 0.0
    }
    set nets 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $header]} {
            error "$path: cannot read the line '$line'"
        }
        foreach value [lrange $line 2 end] {
            if {![string is double -strict $value]} {
                error "$path: cannot read the line '$line'"
            }
        }
        dict set figures wire_length_um [expr {[dict get $figures wire_length_um] + [lindex $line 2]}]
        dict set figures signal_vias [expr {[dict get $figures signal_vias] + int([lindex $line 4])}]
        foreach layer $layers value [lrange $line 5 end] {
            dict set figures wire_${layer}_um [expr {[dict get $figures wire_${layer}_um] + $value}]
        }
        incr nets
    }
    if {$nets == 0} {
        error "$path: no net in the report"
    }
    dict set figures nets $nets
    return $figures
}
