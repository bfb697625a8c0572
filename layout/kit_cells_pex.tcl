# Kit cells of the logic, extracted from the kit's layouts: junction areas and capacitance only

set out build/kit_cells
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set cells $::env(KIT_CELLS)
set prefix pex_
set netlist kit_cells_pex.spice

if {[llength $cells] == 0} { error "KIT_CELLS names no cell" }

# pin order of every kit cell
set kit [open $library/spice/sky130_fd_sc_hd.spice]
while {[gets $kit line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        set kit_pins($name) [regexp -all -inline {\S+} $pins]
    }
}
close $kit

drc off
file mkdir $out
cd $out
extract do local
extract no resistance
extract do capacitance
extract do coupling
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice merge none

# The renamed copies sit beside the kit's own cells in a deck, and a bench that includes them
# names them itself. Each keeps the kit's pin order, so the logic netlists need no other change.
set target [open $netlist w]
puts $target "* sky130_fd_sc_hd cells of the logic, extracted by Magic from the kit's layouts (layout/kit_cells_pex.tcl)"
foreach cell $cells {
    if {![info exists kit_pins($cell)]} { error "$cell is not a cell of sky130_fd_sc_hd" }
    load $library/mag/$cell.mag
    extract all
    ext2spice -o $cell.spice

    set extracted [open $cell.spice]
    set header 0
    while {[gets $extracted line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            set pins [regexp -all -inline {\S+} $pins]
            if {$name ne $cell || $pins ne $kit_pins($cell)} {
                error "$cell extracts as $name with pins $pins, the kit has $kit_pins($cell)"
            }
            set line ".subckt $prefix$cell $pins"
            incr header
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set line ".ends $prefix$cell"
        } elseif {[regexp {^\*} $line]} {
            continue
        }
        puts $target $line
    }
    close $extracted
    if {$header != 1} { error "$cell.spice holds $header subcircuits" }
    file delete $cell.spice $cell.ext
}
close $target
