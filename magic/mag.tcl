# Magic Tcl: read a leaf's GDS and save it as build/mag/CELL.mag (env CELL, GDS, MAG).
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/mag.tcl
set cell $env(CELL)
gds read $env(GDS)
load $cell
cellname filepath $cell [file dirname $env(MAG)]
save $env(MAG)
puts "written $env(MAG)"
quit -noprompt
