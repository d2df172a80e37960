# Magic Tcl: read a leaf's GDS and save it as build/mag/CELL.mag (env CELL, GDS, MAG, PDK_ROOT).
# usage: magic -dnull -noconsole -norcfile magic/mag.tcl
# The script loads the kit itself ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc): Magic given that file
# with -rcfile and no PDK_ROOT stops before the script and exits 0. A failure prints one line "mag.tcl: ..."
# on stderr, leaves no .mag behind and exits 1.

proc fail {message} {
    if {[info exists ::env(MAG)] && $::env(MAG) ne ""} {
        file delete -force $::env(MAG)
    }
    puts stderr "mag.tcl: $message"
    exit 1
}

foreach name {CELL GDS MAG} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set (env CELL, GDS, MAG)"
    }
}
set cell $env(CELL)
set gds $env(GDS)
set mag $env(MAG)
file delete -force $mag

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set (the folder that holds sky130A)"
}
set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file isfile $rc]} {
    fail "PDK_ROOT=$env(PDK_ROOT) holds no sky130A (no $rc)"
}
if {[catch {source $rc} message]} {
    fail "$rc: cannot load: $message"
}
if {[tech name] ne "sky130A"} {
    fail "$rc loads technology [tech name], not sky130A"
}

if {![file isfile $gds]} {
    fail "$gds: no such GDS file"
}
if {[catch {gds read $gds} message]} {
    fail "$gds: cannot read: $message"
}
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    fail "$gds: no cell $cell after reading"
}
load $cell
select top cell
select area
if {[llength [lindex [what -list] 0]] == 0} {
    fail "$gds: cell $cell holds no layer of sky130A after reading"
}
select clear

cellname filepath $cell [file dirname $mag]
save $mag
if {![file isfile $mag]} {
    fail "$mag: not written"
}
puts "written $mag"
quit -noprompt
