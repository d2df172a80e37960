# Magic full-rule DRC of one GDS cell, printed as one line "DRCRESULT {why} {boxes} ..." (drc listall why).
# Run: GDS=file.gds CELL=name magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/drc_probe.tcl
gds read $::env(GDS)
load $::env(CELL)
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRCRESULT [drc listall why]"
quit -noprompt
