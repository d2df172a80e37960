# Magic Tcl: full-rule DRC of one leaf GDS; prints "drc_errors = N" and each rule with its count.
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/drc.tcl  (env CELL, GDS)
set cell $env(CELL)
gds read $env(GDS)
load $cell
select top cell
drc style drc(full)
drc check
drc catchup
set found [drc listall why]
set total 0
foreach {why boxes} $found {
    set n [llength $boxes]
    incr total $n
    puts "drc_rule = $n : $why"
    foreach b [lrange $boxes 0 2] { puts "  at $b" }
}
puts "drc_errors = $total"
quit -noprompt
