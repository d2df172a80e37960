# Routed block of Ignel's leaves (architecture, section 8): ncl_bit placed and routed by OpenROAD on the leaf LEFs,
# in rows of the ignel_ncl site, gaps closed by Ignel's own fill leaves (no kit tap or fill cell).
# Run from the repository's root:  openroad -no_init -exit block/route.tcl
# Reads:  $FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef (technology LEF, where it lies),
#         lef/ignel_ncl_site.lef, lef/ignel_ncl__*.lef, block/ncl_bit.v
# Writes: build/block/6_final.odb, 6_final.def, 6_final.v (only with 0 router violations),
#         5_route_drc.rpt, wire_length.txt, figures.txt

set top ncl_bit
set out build/block
set seed 42
# the router's limit is its iteration count, never a time
set drt_iterations 64
file mkdir $out
# views of an earlier run go first, so a failed run leaves none behind
file delete -force {*}[glob -nocomplain $out/6_final.* $out/5_route*]

# --- technology, site and leaves
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef lef/ignel_ncl_site.lef
foreach lef [lsort [glob lef/ignel_ncl__*.lef]] {
    read_lef $lef
}
read_verilog block/ncl_bit.v
link_design $top

# --- floorplan: 8 rows of the ignel_ncl site (3.40 um, 10 tracks), every second row flipped, 68 columns of
# 0.46 um: 851 um2 of core for 422 um2 of leaves, about 50%; core and die edges on the column and row grid
initialize_floorplan -site ignel_ncl -die_area {0 0 40.48 34.00} -core_area {4.60 3.40 35.88 30.60}
make_tracks
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2 -corner_avoidance 2

# --- supply: the rails join along a row by abutment; met1 follow-pins over the rails and met4 straps join the rows,
# so VPWR and VGND are one net each; the straps are the block's supply pins
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name rows -pins met4
add_pdn_stripe -grid rows -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid rows -layer met4 -width 1.20 -pitch 11.04 -offset 2.76
add_pdn_connect -grid rows -layers {met1 met4}
pdngen

# --- placement
global_placement -density 0.60 -skip_io
detailed_placement
filler_placement {ignel_ncl__fill_4 ignel_ncl__fill_2 ignel_ncl__fill_1}
check_placement -verbose
global_connect

# --- routing: signal wires on met1 .. met3 (li1 pins reached through mcon), met4 left to the straps
set_routing_layers -signal met1-met3
global_route
detailed_route -or_seed $seed \
    -droute_end_iter $drt_iterations -output_drc $out/5_route_drc.rpt -verbose 1

# --- supply: each of VPWR and VGND one connected grid down to every leaf's rail (fails on a floating piece)
check_power_grid -net VPWR
check_power_grid -net VGND

# --- figures of the run
source block/figures.tcl
set block [ord::get_db_block]
set violations [router_violations $out/5_route_drc.rpt]
set cells 0
set fills 0
set leaf_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area [expr {[$master getWidth] * [$master getHeight] / 1.0e6}]
    if {[string match ignel_ncl__fill_* [$master getName]]} {
        incr fills
    } else {
        incr cells
        set leaf_area [expr {$leaf_area + $area}]
    }
}
set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / 1.0e6}]
set die [$block getDieArea]
# signal wire length: the detailed router's length of each net, summed (supply nets not counted)
report_wire_length -net * -detailed_route -file $out/wire_length.txt
set wire_um [wire_length_um $out/wire_length.txt]
set figures [open $out/figures.txt w]
puts $figures "# figures of block/route.tcl (openroad -no_init -exit block/route.tcl)"
puts $figures "leaves = $cells"
puts $figures "fill_leaves = $fills"
puts $figures "rows = [llength [$block getRows]]"
puts $figures [format "die_um = %.2f x %.2f" [expr {[$die dx] / 1000.0}] [expr {[$die dy] / 1000.0}]]
puts $figures [format "core_um = %.2f x %.2f" [expr {[$core dx] / 1000.0}] [expr {[$core dy] / 1000.0}]]
puts $figures [format "core_area_um2 = %.2f" $core_area]
puts $figures [format "leaf_area_um2 = %.2f" $leaf_area]
puts $figures [format "utilisation_pct = %.1f" [expr {100.0 * $leaf_area / $core_area}]]
puts $figures [format "wire_length_um = %.1f" $wire_um]
puts $figures "router_violations = $violations"
close $figures
set figures [open $out/figures.txt]
puts [read $figures]
close $figures

if {$violations != 0} {
    # kept for a look in the GUI; the final views are not written
    write_db $out/5_route_violations.odb
    puts "route.tcl: $violations router violations after detailed_route (markers in $out/5_route_drc.rpt)"
    exit 1
}
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v
