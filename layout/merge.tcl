# ======================================================================
# merge.tcl    C-only extraction with parallel fingers merged
# ======================================================================
# Run headless from the project root after the layout, with CELL and
# PORTS (the schematic's port order) set:
#   CELL=pstage PORTS="VIN VSS ..." magic -dnull -noconsole -rcfile ... layout/merge.tcl
# Writes CELL_merged.spice into LAYOUT_DIR (default build/layout).

set out   [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set cell  $env(CELL)
set ports $env(PORTS)
cd $out

# ----------------------------------------------------------------------
# Flat C-only extraction
# ----------------------------------------------------------------------
# The cell is flattened first, because coupling between the device
# cells and the routing above them is lost in a hierarchical extraction.
load $cell
flatten ${cell}_flat
load ${cell}_flat
file mkdir extract_$cell
extract path extract_$cell
extract no resistance
extract do capacitance
extract all

ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice format ngspice
ext2spice -p extract_$cell -o ${cell}_merged.raw

# ----------------------------------------------------------------------
# Subcircuit line in the schematic's port order
# ----------------------------------------------------------------------
set in   [open ${cell}_merged.raw]
set text [read $in]
close $in
regsub -line {^\.subckt \S+.*$} $text ".subckt $cell $ports" text
set fh [open ${cell}_merged.spice w]
puts -nonewline $fh $text
close $fh
quit -noprompt
