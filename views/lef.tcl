# ---------------------------------------------------------------------------
# lef.tcl: LEF abstract of a TIA core from its GDS
# ---------------------------------------------------------------------------
#
#   GDS=build/gds/tia_sg13g2.gds OUT=build/lef/tia_sg13g2.lef \
#       magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc views/lef.tcl
#
# The cell is named after the GDS file. The kit comes from the rcfile.

# ---------------------------------------------------------------- errors and arguments

proc fail {message} {
    puts stderr "lef.tcl: $message"
    exit 1
}

foreach key {GDS OUT} {
    if {![info exists env($key)]} {fail "$key is not set"}
}
set gds $env(GDS)
set out $env(OUT)
set cell [file rootname [file tail $gds]]

# ---------------------------------------------------------------- pins

# Direction and use of each port, in the schematic's order. REF is the held dark level,
# driven only by the cell.
set pins {
    IN      input           signal
    OUT     output          signal
    REF     output          signal
    EN      input           signal
    FS      input           signal
    G2EN    input           signal
    VDD     bidirectional   power
    VSS     bidirectional   ground
}

if {[catch {

# ---------------------------------------------------------------- layout

# gds readonly keeps the layers of KLayout's PCell devices as drawn
gds readonly true
gds read $gds
if {[lsearch -exact [cellname list top] $cell] < 0} {
    fail "$gds has no top cell $cell"
}
load $cell
select top cell

# ---------------------------------------------------------------- ports

# Labels on the pin layers are read as ports. Their names must match the schematic's.
set found {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    lappend found [port $index name]
}
set wanted {}
foreach {name class use} $pins {lappend wanted $name}
if {[lsort $found] ne [lsort $wanted]} {
    fail "$cell has the ports {[lsort $found]}, the schematic {[lsort $wanted]}"
}

set index 0
foreach {name class use} $pins {
    port $name index [incr index]
    port $name class $class
    port $name use $use
}

# ---------------------------------------------------------------- output

file mkdir [file dirname $out]
lef write $out
puts "lef.tcl: wrote $out from $gds"

} message]} {
    puts stderr "lef.tcl: $message"
    exit 1
}
quit -noprompt
