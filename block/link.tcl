# OpenSTA: link the routed block's netlist (fill leaves included) against the leaves' Liberty, and count what linked.
# Run by block/routed_link.py (make routed-link), from the repository's root:
#   LIBS="lib/ignel_ncl__tt.lib lib/ignel_ncl__ss.lib lib/ignel_ncl__ff.lib" NETLIST=build/block/6_final.v TOP=ncl_bit \
#     sta -no_init -no_splash -exit block/link.tcl
# Prints sta_instances, sta_fill_instances and, for each library read, sta_unlinked_LIB: the instances whose
# master is no cell of that library. Any Warning or Error line in the log fails the run (routed_link.py).

foreach lib $::env(LIBS) {
    read_liberty $lib
}
read_verilog $::env(NETLIST)
link_design $::env(TOP)

set insts [get_cells *]
set fills 0
foreach inst $insts {
    if {[string match ignel_ncl__fill_* [get_property $inst ref_name]]} {
        incr fills
    }
}
puts "sta_instances = [llength $insts]"
puts "sta_fill_instances = $fills"
foreach lib [get_libs *] {
    set name [get_name $lib]
    set unlinked 0
    foreach inst $insts {
        if {[llength [get_lib_cells -quiet $name/[get_property $inst ref_name]]] == 0} {
            incr unlinked
        }
    }
    puts "sta_unlinked_$name = $unlinked"
}
