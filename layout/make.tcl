# Draws one cell and writes its layout, GDS and LEF under build/.
# Run by lintel::build with lintel_root and lintel_cell set.

drc off
snap internal
source $lintel_root/layout/template.tcl
source $lintel_root/layout/draw.tcl

cellname rename (UNNAMED) $lintel_cell
load $lintel_cell
source $lintel_root/cells/$lintel_cell/$lintel_cell.tcl
select top cell

# Write the GDS and LEF before saving, because Magic renames the cell after
# the path it is saved under. The saved .mag also loses the pSD mask hints
# (Magic 8.3.629), so only the GDS is handed on.
gds write $lintel_root/build/gds/$lintel_cell.gds
lef write $lintel_root/build/lef/$lintel_cell.lef -hide
drc on
drc check
drc catchup
puts "magic drc count: [drc list count total]"
foreach {rule boxes} [drc listall why] { puts "magic drc: $rule ([llength $boxes])" }
cd $lintel_root/build/mag
save $lintel_cell
quit -noprompt
