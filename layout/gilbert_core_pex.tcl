# gilbert_core extraction for simulation: capacitance only, parallel fingers merged

set out build/layout
set gds $out/gilbert_core.gds
set netlist gilbert_core_pex.spice

if {![file exists $gds]} { error "$gds is missing; run make layout first" }

drc off
gds read $gds
cellname rename gilbert_core gilbert_core_tree
load gilbert_core_tree
select top cell
flatten gilbert_core
load gilbert_core

# Magic writes its .ext files into the working directory.
cd $out
extract do local
extract no resistance
extract do capacitance
extract do coupling
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice merge none
ext2spice -o $netlist.fingers
ext2spice merge conservative
ext2spice -o $netlist.merged

proc number {text} {
    set scale [dict create k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    set last [string index $text end]
    if {[dict exists $scale $last]} { return [expr {[string range $text 0 end-1] * [dict get $scale $last]}] }
    return $text
}

# transistor line: {nodes model {key value ...}}
proc device {line} {
    set words [regsub -all {\s+} [string trim $line] " "]
    set words [split $words " "]
    set values {}
    foreach word [lrange $words 6 end] {
        lassign [split $word =] key value
        dict set values $key [number $value]
    }
    return [list [lrange $words 1 4] [lindex $words 5] $values]
}

proc group {nodes model values} {
    lassign $nodes drain gate source bulk
    return [list $model $gate $bulk [lsort [list $drain $source]] [dict get $values w] [dict get $values l]]
}

# junction areas and perimeters of each group of fingers, by node
set listing [open $netlist.fingers]
set count [dict create]
while {[gets $listing line] >= 0} {
    if {![regexp {^X\S* .*fet} $line]} { continue }
    lassign [device $line] nodes model values
    set key [group $nodes $model $values]
    dict incr count $key
    foreach node [list [lindex $nodes 0] [lindex $nodes 2]] a {ad as} p {pd ps} {
        set index "$key|$node"
        if {![info exists area($index)]} { set area($index) 0.0; set perimeter($index) 0.0 }
        set area($index) [expr {$area($index) + [dict get $values $a]}]
        set perimeter($index) [expr {$perimeter($index) + [dict get $values $p]}]
    }
}
close $listing

# Magic gives a merged device the areas of one of its fingers times M, though end fingers of a
# shared diffusion differ from inner ones; each merged device gets the mean over its fingers.
# The kit's models scale mismatch by mult alone, so mult = M keeps the spread of the fingers.
set merged_file [open $netlist.merged]
set target [open $netlist w]
puts $target "* gilbert_core, extracted by Magic from build/layout/gilbert_core.gds (make pex)"
while {[gets $merged_file line] >= 0} {
    if {[regexp {^X\S* .*fet.* M=([0-9]+)$} $line -> merged] && $merged > 1} {
        lassign [device $line] nodes model values
        set key [group $nodes $model $values]
        set fingers [dict get $count $key]
        lassign $nodes drain gate source
        set share [expr {$drain eq $source ? 2.0 * $fingers : $fingers}]
        foreach node [list $drain $source] a {ad as} p {pd ps} {
            regsub " $a=\\S+" $line " $a=[format %.6g [expr {$area($key|$node) / $share}]]" line
            regsub " $p=\\S+" $line " $p=[format %.6g [expr {$perimeter($key|$node) / $share}]]" line
        }
        append line " mult=$merged"
    }
    puts $target $line
}
close $merged_file
close $target
file delete $netlist.fingers $netlist.merged
