# The bit slice routed (Ignel: architecture, section 6): OpenROAD's global and detailed router on the placed DEF,
# every leaf FIXED where the placement ILP put it, the crossing pins FIXED at their x on met2 on the top and bottom
# edges, the operand and sum pins on the side edges, the supply straps and their vias as SPECIALNETS
# (python -m ignel views placed).
# Run from the repository's root:  openroad -no_init -exit slices/route.tcl
# Reads:  $FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef (technology LEF), lef/ignel_ncl_site.lef,
#         lef/ignel_ncl__*.lef, build/slices/ignel_add4_bit.def
# Writes: build/slices/ignel_add4_bit.routed.odb and .routed.def (only with 0 router violations), route_drc.rpt,
#         wire_length.txt, route_figures.txt

set name ignel_add4_bit
set out build/slices
set seed 42
# the detailed router's limit is its iteration count, never a time
set drt_iterations 64
file mkdir $out
# views of an earlier run go first, so a failed run leaves none behind
file delete -force {*}[glob -nocomplain $out/$name.routed.* $out/route_drc.rpt $out/wire_length.txt \
    $out/route_figures.txt $out/route_violations.odb]

# --- technology, site, leaves and the placed slice
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef lef/ignel_ncl_site.lef
foreach lef [lsort [glob lef/ignel_ncl__*.lef]] {
    read_lef $lef
}
read_def $out/$name.def
make_tracks
# signal wires on met1 .. met3, li1 pins reached through mcon, as in the routed block
set_routing_layers -signal met1-met3

# --- the global router's gcell
# OpenROAD sizes the global router's gcell as 15 times the middle one of the met1, met2 and met3 track pitches
# (dbBlock::getGCellTileSize; no command sets it): 15 x 0.46 = 6.90 um on sky130hd's tracks, taller than the
# 6.80 um slice. The global router then saw one gcell row: no met2 edge at all (zero met2 capacity), and every
# net's horizontal run in the one row's met1 and met3 edges (overflow on met3).
# For the global router alone, met1 and met3 take tracks k times finer (0.17 um: k = 2 and 4), so the middle pitch is
# 0.17 um and the gcell 2.55 um (14 columns, two rows: 2.55 um and the rest, 4.25 um); a layer adjustment of 1 - 1/k
# takes each gcell edge back to the capacity of the real tracks. The real tracks are laid again before the detailed
# router, which routes on them and on the gcells' guides.
set fine_tracks {met1 2 met3 4}
proc lay_tracks {layer k} {
    set block [ord::get_db_block]
    set tech_layer [[ord::get_db_tech] findLayer $layer]
    set grid [$block findTrackGrid $tech_layer]
    if {$grid ne "NULL" && $grid ne ""} {
        odb::dbTrackGrid_destroy $grid
    }
    if {$k == 1} {
        make_tracks $layer
        return
    }
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    set pitch [$tech_layer getPitch]
    if {$pitch % $k != 0 || ($pitch / $k) % 2 != 0} {
        error "route.tcl: $layer pitch $pitch dbu is no even multiple of $k dbu"
    }
    set fine [expr {double($pitch / $k) / $dbu}]
    set offset [expr {double($pitch / 2) / $dbu}]
    if {[$tech_layer getDirection] eq "HORIZONTAL"} {
        make_tracks $layer -x_offset $offset -x_pitch [expr {double($pitch) / $dbu}] -y_offset $offset -y_pitch $fine
    } else {
        make_tracks $layer -x_offset $offset -x_pitch $fine -y_offset $offset -y_pitch [expr {double($pitch) / $dbu}]
    }
}
foreach {layer k} $fine_tracks {
    lay_tracks $layer $k
    set_global_routing_layer_adjustment $layer [expr {1.0 - 1.0 / $k}]
}
set gcell_um [expr {[[ord::get_db_block] getGCellTileSize] / 1000.0}]
set height_um [expr {[[[ord::get_db_block] getDieArea] dy] / 1000.0}]
if {2 * $gcell_um > $height_um} {
    error "route.tcl: the global router's gcell of $gcell_um um leaves one gcell row in the $height_um um slice"
}
puts "route.tcl: global router gcell $gcell_um um"

# --- the edge keep-outs (the DEF's BLOCKAGES: no met2 or met3 near the top and bottom edges but over the pins and
# straps) are the detailed router's alone: the global router counts a blockage against every track of each gcell edge
# that it touches, so the 0.07 um met2 band took all met2 capacity (zero met2 resources, overflow on met2 and met3)
set keepouts {}
foreach obstruction [[ord::get_db_block] getObstructions] {
    set box [$obstruction getBBox]
    lappend keepouts [list [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    odb::dbObstruction_destroy $obstruction
}
puts "route.tcl: [llength $keepouts] edge keep-outs held back from the global router"

# --- routing (route_s: the global and detailed router's wall time, a figure of the run, never a limit)
set started [clock milliseconds]
global_route -verbose
foreach {layer k} $fine_tracks {
    lay_tracks $layer 1
}
foreach keepout $keepouts {
    lassign $keepout layer x0 y0 x1 y1
    odb::dbObstruction_create [ord::get_db_block] [[ord::get_db_tech] findLayer $layer] $x0 $y0 $x1 $y1
}
detailed_route -or_seed $seed -droute_end_iter $drt_iterations -output_drc $out/route_drc.rpt -verbose 1
set route_s [expr {([clock milliseconds] - $started) / 1000.0}]

# --- figures of the run
source block/figures.tcl
source slices/figures.tcl
set block [ord::get_db_block]
set violations [router_violations $out/route_drc.rpt]
report_wire_length -net * -detailed_route -verbose -file $out/wire_length.txt
set wires [wire_figures $out/wire_length.txt]
# the strap vias: via shapes of the special nets (VPWR, VGND)
set strap_vias 0
foreach net [$block getNets] {
    if {[$net isSpecial]} {
        foreach swire [$net getSWires] {
            foreach box [$swire getWires] {
                if {[$box isVia]} {
                    incr strap_vias
                }
            }
        }
    }
}
set figures [open $out/route_figures.txt w]
puts $figures "# figures of slices/route.tcl (openroad -no_init -exit slices/route.tcl); written by the run, do not edit"
puts $figures "router_violations = $violations"
puts $figures "nets = [dict get $wires nets]"
dict for {key value} $wires {
    if {[string match wire_* $key]} {
        puts $figures [format "%s = %.2f" $key $value]
    }
}
puts $figures "signal_vias = [dict get $wires signal_vias]"
puts $figures "strap_vias = $strap_vias"
puts $figures "gcell_um = $gcell_um"
puts $figures "or_seed = $seed"
puts $figures "droute_end_iter = $drt_iterations"
puts $figures [format "route_s = %.1f" $route_s]
close $figures
set figures [open $out/route_figures.txt]
puts [read $figures]
close $figures

if {$violations != 0} {
    # kept for a look in the GUI; the routed views are not written
    write_db $out/route_violations.odb
    puts "route.tcl: $violations router violations after detailed_route (markers in $out/route_drc.rpt)"
    exit 1
}
write_db $out/$name.routed.odb
write_def $out/$name.routed.def
