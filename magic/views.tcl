# ======================================================================
# views.tcl  Magic .mag and LEF views of a drawn cell
# ======================================================================

set cell   $::env(VIEW_CELL)
set gds    [file normalize $::env(VIEW_GDS)]
set mag    [file normalize $::env(VIEW_MAG)]
set lef    [file normalize $::env(VIEW_LEF)]

# ----------------------------------------------------------------------
# Read the drawn layers
# ----------------------------------------------------------------------

crashbackups stop
drc off
gds readonly false
gds read $gds
if {[cellname list exists $cell] eq 0} {
    puts stderr "views: $gds has no cell $cell"
    exit 1
}
load $cell
select top cell

# The rails span the outline, so the bounding box is the slice frame.
# FIXED_BBOX is not set, since lef write doubles it on this kit's grid.
property LEFclass BLOCK

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

for {set index [port first]} {$index <= [port last]} {incr index} {
    if {[catch {port $index name} name] || $name eq ""} { continue }
    set kind signal
    set direction input
    if {$name eq "VPWR"} { set kind power;  set direction inout }
    if {$name eq "VGND"} { set kind ground; set direction inout }
    if {[string match Q* $name] || [string match OUT* $name]} { set direction output }
    port $index use $kind
    port $index class $direction
}

# ----------------------------------------------------------------------
# Write the views
# ----------------------------------------------------------------------

# Saving from the .mag folder keeps each cell's name; a path would rename it.
file mkdir [file dirname $mag]
file mkdir [file dirname $lef]
cd [file dirname $mag]
writeall force
lef write $lef
quit -noprompt
