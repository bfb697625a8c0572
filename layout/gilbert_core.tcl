# gilbert_core: I and Q Gilbert cells over their common-centroid tail mirrors

# device sizes, held against the schematic below
set l 0.15
set pair_w 160
set pair_nf 20
set quad_w 48
set quad_nf 4
set quad_model nfet_01v8_lvt
set casc_model nfet_01v8_lvt
set unit_w 12
set tail_units 32
set casc_w 32
set casc_nf 2
set neut_w 7.8
set neut_l 7.8
set bias_w 2.85
set bias_l 5.66
set off_w 1
set bleed_w 30
set bleed_nf 2
# bleed devices of the I cell as drain strap and gate line, with I and Q swapped in the Q cell
set bleed {p other n other}

set schematic cells/gilbert_core.spice
set out build/layout

# generator constants (sky130A device generators, L = 0.15)
set pitch 0.48
set pad_in 0.16
set pad_out 0.39

# placement pitches and gaps
set unit_pitch 1.2
set casc_pitch 1.7
set center_gap 1.5

proc fail {text} {
    puts stderr "gilbert_core.tcl: $text"
    exit 1
}

# schematic check
proc param {line key} {
    if {[regexp -nocase "\\m$key=(\[0-9.eE+-\]+)" $line -> value]} { return $value }
    return ""
}

proc check_schematic {} {
    foreach var {l pair_w pair_nf quad_w quad_nf quad_model casc_model unit_w tail_units casc_w casc_nf neut_w neut_l bias_w bias_l off_w
                 bleed_w bleed_nf bleed schematic} {
        upvar #0 $var $var
    }
    set file [open $schematic]
    set text [read $file]
    close $file
    if {![regexp -nocase -line {^\.subckt\s+gilbert_core\s+(.*)$} $text -> ports]} {
        fail "$schematic has no .subckt gilbert_core"
    }
    set wrong {}
    set found {}
    set sums [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^(x\S+)\s} $line -> name]} { continue }
        set name [string tolower $name]
        set w [param $line w]
        set length [param $line l]
        set nf [param $line nf]
        if {$nf eq ""} { set nf 1 }
        switch -glob $name {
            xpair_* { set want [list $pair_w $l $pair_nf] }
            xquad_* { set want [list $quad_w $l $quad_nf] }
            xbleed_* {
                set want [list $bleed_w $l $bleed_nf]
                if {[regexp {^xbleed_([iq])([pn])([iq])$} $name -> side drain gate]} {
                    lappend found [list $side $drain [expr {$side eq $gate ? "own" : "other"}]]
                }
            }
            xref_? { set want [list $unit_w $l 1] }
            xrefc_* { set want [list $casc_w $l $casc_nf] }
            xtail_?? - xtail_??? {
                set want [list [expr {$unit_w * $nf}] $l $nf]
                dict incr sums tail_[string index $name 6] [expr {round($w / $unit_w)}]
            }
            xtailc_* {
                set want [list [expr {$casc_w * $nf / $casc_nf}] $l $nf]
                dict incr sums tailc_[string index $name 7] [expr {round($w / $casc_w)}]
            }
            xneut_* { set want [list $neut_w $neut_l 1] }
            xbias_* { set want [list $bias_w $bias_l 1] }
            xoff_* { set want [list $off_w $l 1] }
            default { lappend wrong "$name is no device of this layout"; continue }
        }
        foreach have [list $w $length $nf] expect $want key {w l nf} {
            if {$have eq "" || abs($have - $expect) > 1e-6} { lappend wrong "$name $key=$have, layout $expect" }
        }
        regexp {sky130_fd_pr__(\w+)} $line -> model
        set expect [switch -glob $name { xquad_* { set quad_model } xrefc_* - xtailc_* { set casc_model } xneut_* { list cap_mim_m3_1 } xbias_* { list res_high_po } default { list nfet_01v8 } }]
        if {$model ne $expect} { lappend wrong "$name is $model, layout $expect" }
    }
    foreach side {i q} {
        foreach key [list tail_$side tailc_$side] {
            set have [expr {[dict exists $sums $key] ? [dict get $sums $key] : 0}]
            if {$have != $tail_units} { lappend wrong "$key has $have units, layout $tail_units" }
        }
    }
    set expect {}
    foreach side {i q} { foreach {drain gate} $bleed { lappend expect [list $side $drain $gate] } }
    if {[lsort $found] ne [lsort $expect]} { lappend wrong "bleed devices [lsort $found], layout [lsort $expect]" }
    if {$pair_nf % 4} { lappend wrong "the ABBA pair needs pair_nf in multiples of 4, not $pair_nf" }
    if {$bleed_nf % 2} { lappend wrong "the bleed devices share drain stripes and need an even bleed_nf, not $bleed_nf" }
    if {$tail_units % 2} { lappend wrong "the checkerboard needs an even count of tail units, not $tail_units" }
    if {[llength $wrong]} { fail "sizes differ from $schematic: [join $wrong {; }]" }
    return [string toupper $ports]
}

set ports [check_schematic]

# drawing helpers
# Every x passes through the mirror, so the Q cell is the I cell drawn with sx = -1.
set sx 1

proc um {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }

proc area {x0 y0 x1 y1} {
    set x0 [expr {$::sx * $x0}]
    set x1 [expr {$::sx * $x1}]
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# A via centred on (x, y); kit sizes are 0.26, 0.28 and 0.32 um.
proc via {level x y {w 0} {h 0}} {
    set least [lindex {0 0.26 0.28 0.32} $level]
    set w [expr {max($w, $least) / 2.0}]
    set h [expr {max($h, $least) / 2.0}]
    area [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    sky130::via${level}_draw
}

# m1 stripe of a device onto an m2 track
proc to_track {x track} {
    lassign $track y0 y1
    via 1 $x [expr {($y0 + $y1) / 2.0}] 0.26 [expr {$y1 - $y0 - 0.1}]
}

# m1 across neighbouring stripes of one net (a dummy's), onto an m2 track
proc strap {x0 x1 track} {
    lassign $track y0 y1
    rect m1 [expr {$x0 - 0.115}] [expr {$y0 + 0.05}] [expr {$x1 + 0.115}] [expr {$y1 - 0.05}]
    via 1 [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] [expr {$x1 - $x0 + 0.26}] [expr {$y1 - $y0 - 0.1}]
}

proc track {x0 x1 track} {
    lassign $track y0 y1
    rect m2 $x0 $y0 $x1 $y1
}

proc shifted {track y} { return [list [expr {[lindex $track 0] + $y}] [expr {[lindex $track 1] + $y}]] }
proc mid {track y} { return [expr {$y + ([lindex $track 0] + [lindex $track 1]) / 2.0}] }

# m3 run and its landing on m2
proc run {x y0 y1} { rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1 }
proc land {x y} { via 2 $x $y 0.3 0.3 }

proc place {cell x y {flip 0}} {
    set x [expr {$::sx * $x}]
    box values 0 0 0 0
    if {($::sx < 0) != $flip} {
        getcell $cell h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
}

proc pin {name layer x0 y0 x1 y1} {
    set index [lsearch -exact $::ports $name]
    if {$index < 0} { fail "$name is no port of gilbert_core" }
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make [expr {$index + 1}]
}

# names an inner net, so that the extracted netlist keeps it
proc mark {name layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
}

# substrate tap strip, with li only (level 0), up to m1 (1) or up to m2 (2)
proc tap_strip {x0 y0 x1 y1 level} {
    area $x0 $y0 $x1 $y1
    sky130::subconn_draw
    if {$level < 1} { return }
    area $x0 $y0 $x1 $y1
    sky130::mcon_draw
    if {$level < 2} { return }
    set w [expr {abs($x1 - $x0)}]
    set h [expr {abs($y1 - $y0)}]
    via 1 [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] [expr {$w > $h ? $w - 0.2 : 0.26}] [expr {$w > $h ? 0.26 : $h - 0.2}]
}

# x offsets of a device's source/drain stripes and fingers
proc stripe {nf k} {
    if {$nf == 1} { return [expr {$k ? 0.22 : -0.22}] }
    return [expr {($k - $nf / 2.0) * $::pitch}]
}

proc finger {nf j} { return [expr {($j - ($nf - 1) / 2.0) * $::pitch}] }

# Gate pads alternate bottom (even fingers) and top (odd) at L = 0.15; one finger has both.
proc pad_y {w side} {
    set s [expr {$side eq "top" ? 1 : -1}]
    return [list [expr {$s * ($w / 2.0 + $::pad_in)}] [expr {$s * ($w / 2.0 + $::pad_out)}]]
}

# m1 from a gate pad to an m2 line at line_y
proc gate_stub {x y w side line_y} {
    lassign [pad_y $w $side] a b
    rect m1 [expr {$x - 0.115}] [expr {$y + $a}] [expr {$x + 0.115}] $line_y
    via 1 $x $line_y
}

# an unused pad needs more m1 for the minimum area
proc pad_fill {x y w side} {
    lassign [pad_y $w $side] a b
    set s [expr {$side eq "top" ? 1 : -1}]
    rect m1 [expr {$x - 0.145}] [expr {$y + $a}] [expr {$x + 0.145}] [expr {$y + $a + $s * 0.32}]
}

# a dummy device: stripes and gate pads on one block of m1, strapped to the track
proc dummy {x y w nf track} {
    set x0 [expr {$x + [stripe $nf 0]}]
    set x1 [expr {$x + [stripe $nf $nf]}]
    rect m1 [expr {$x0 - 0.115}] [expr {$y - $w / 2.0}] [expr {$x1 + 0.115}] [expr {$y + $w / 2.0}]
    strap $x0 $x1 $track
    for {set j 0} {$j < $nf} {incr j} {
        foreach side [expr {$nf == 1 ? {top bottom} : ($j % 2 ? "top" : "bottom")}] {
            tie_gate [expr {$x + [finger $nf $j]}] $y $w $side
        }
    }
}

# shorts a dummy finger's gate pad to the stripe on its left
proc tie_gate {x y w side} {
    lassign [pad_y $w $side] a b
    set s [expr {$side eq "top" ? 1 : -1}]
    rect m1 [expr {$x - 0.355}] [expr {$y + $s * ($w / 2.0 - 1.0)}] [expr {$x + 0.145}] [expr {$y + $b}]
}

# Coverage "-N" keeps a stripe's m1 in the top N percent, "+N" in the bottom, and 0 leaves the
# stripes with li only; even stripes are drains.
proc fet {w nf {drains 100} {sources 100} {model nfet_01v8}} {
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $::l nf $nf m 1 guard 0 viadrn $drains viasrc $sources]
    load gilbert_core
    return $cell
}

# fingers
set pair_fingers [expr {2 * $pair_nf + 2}]
set pair_fw [expr {double($pair_w) / $pair_nf}]
set quad_fingers [expr {4 * $quad_nf}]
set quad_fw [expr {double($quad_w) / $quad_nf}]
set casc_fw [expr {double($casc_w) / $casc_nf}]

# m2 tracks over each device, as fractions of its half finger width h
proc tracks {h spec} {
    set out {}
    foreach {net lo hi} $spec { lappend out $net [list [expr {$lo * $h}] [expr {$hi * $h}]] }
    return $out
}
set pair_tracks [tracks [expr {$pair_fw / 2.0}] {p 0.1 0.4 n -0.4 -0.1 tail -0.95 -0.6 tail_top 0.6 0.95}]
set quad_tracks [tracks [expr {$quad_fw / 2.0}] {OUTP 0.65 0.9 OUTN 0.3 0.55 p -0.375 -0.225 n -0.775 -0.625}]
set unit_tracks [tracks [expr {$unit_w / 2.0}] {ref 0.508 0.892 mid_i 0.042 0.425 mid_q -0.425 -0.042 VSS -0.892 -0.508}]
set casc_tracks {}
foreach net {local_d tail_i tail_q mid_i mid_q VSS local_s} n {0 1 2 3 4 5 6} {
    set top [expr {0.9625 - $n * 0.28125}]
    lappend casc_tracks $net [list [expr {$top - 0.2375}] $top]
}
set casc_tracks [tracks [expr {$casc_fw / 2.0}] [concat {*}[lmap {net band} $casc_tracks {list $net {*}$band}]]]

# m1 coverage of a stripe that reaches reach um from its end
proc coverage {w reach} { return [expr {int(ceil(100.0 * ($reach + 0.1) / ($w - 0.12)))}] }

# The pair's contacts to m1 are drawn below rather than by the generator. A drain stripe gets m1
# under its own track only, and a tail stripe above and below the drain tracks (from tail_m1
# out), so that no drain m1 lies under the other drain's track and no tail m1 lies beside drain
# m1 or under a drain track. At ss_hot the li in series lowers the far end of a drain stripe by
# about 20 mV, and the gap in a tail stripe costs about 4 mV.
set tail_m1 [expr {max(-[lindex [dict get $pair_tracks n] 0], [lindex [dict get $pair_tracks p] 1]) + 0.4}]

# Drain m1 of the quad is drawn below too, from quad_m1 above the middle up to the stripe's own
# track, and source m1 comes up to quad_m1 below the middle. Each stripe then carries current in
# li over half its length, and an OUTN stripe has no m1 under the OUTP track.
set quad_m1 0.25
set quad_sources +[coverage $quad_fw [expr {$quad_fw / 2.0 - $quad_m1 - 0.1}]]

# The bleed cell sits beside the quad with its lower end just under the quad's source straps.
# Drain m1 reaches only as high as those straps, and the VSS strap is level with OUTN.
set bleed_fw [expr {double($bleed_w) / $bleed_nf}]
set bleed_fingers [expr {$bleed_nf * [llength $bleed] / 2 + 2}]
set bleed_vss [dict get $quad_tracks OUTN]
set bleed_y [expr {[lindex [dict get $quad_tracks n] 0] - 0.3 + $bleed_fw / 2.0}]
set bleed_drains +[coverage $bleed_fw [expr {[lindex [dict get $quad_tracks p] 1] - ($bleed_y - $bleed_fw / 2.0)}]]
set bleed_lines [expr {0.7 * [llength [lsort -unique [lmap {drain gate} $bleed { set gate }]]] + 0.35}]

# devices
cellname create gilbert_core
load gilbert_core
snap internal
units internal
set pair_cell [fet $pair_fw $pair_fingers 0 0]
set quad_cell [fet $quad_fw $quad_fingers 0 $quad_sources $quad_model]
set unit_cell [fet $unit_w 1]
set bleed_cell [fet $bleed_fw $bleed_fingers $bleed_drains]
set casc_cell [fet $casc_fw $casc_nf 100 100 $casc_model]
set off_cell [fet $off_w 1]
set mim_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $neut_w l $neut_l]
# The kit qualifies high-poly resistors at five widths only, and has a generator for each.
set res_kind ""
foreach {kind width} {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} {
    if {abs($bias_w - $width) < 0.005} { set res_kind $kind }
}
if {$res_kind eq ""} { fail "the kit has no res_high_po of $bias_w um width" }
set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$res_kind w $bias_w l $bias_l guard 0]
load gilbert_core

# floor plan, bottom to top
set columns [expr {$tail_units + 4}]
set array_half [expr {$columns * $casc_pitch / 2.0}]
set y_res [expr {max(7.0, $bias_l / 2.0 + 4.6)}]
set y_t0 [expr {$y_res + $bias_l / 2.0 + 5.1}]
set y_a [expr {$y_t0 + $unit_w / 2.0 + 2.5}]
set y_b [expr {$y_a + $unit_w + 1.4}]
set y_t1 [expr {$y_b + $unit_w / 2.0 + 2.5}]
set y_c [expr {$y_t1 + $casc_fw / 2.0 + 2.5}]
set y_tc [expr {$y_c + $casc_fw / 2.0 + 1.0}]
set y_d [expr {$y_c + $casc_fw + 3.3}]
set y_t2 [expr {$y_d + $casc_fw / 2.0 + 2.5}]
set y_p [expr {$y_t2 + 4.0 + $pair_fw / 2.0}]
set y_q [expr {$y_p + $pair_fw / 2.0 + 3.8 + max($quad_fw / 2.0, $bleed_fw / 2.0 - $bleed_y + $bleed_lines)}]
set y_top [expr {max($y_q + max($quad_fw / 2.0 + 1.5, $bleed_y + $bleed_fw / 2.0 + $bleed_lines + 0.4),
                     $y_p + max($neut_l * 1.5 + 2.7, $neut_l + $pair_fw / 2.0 + 3.1))}]

# cells across, from the centre out: quad, bleed cell, channel, MIMs; the pair under quad and bleed
set pair_half [expr {($pair_fingers * $pitch + 0.29) / 2.0}]
set quad_half [expr {($quad_fingers * $pitch + 0.29) / 2.0}]
set x_pair [expr {-$center_gap - $pair_half}]
set x_quad [expr {-$center_gap - $quad_half}]
set x_bleed [expr {$x_quad - $quad_half - 1.48 - [stripe $bleed_fingers $bleed_fingers]}]
set x_si [expr {$x_quad - $quad_half - 0.7}]
set x_edge [expr {max($center_gap + 2 * $pair_half, -$x_bleed - [stripe $bleed_fingers 0] + 2.3)}]
set x_chan [list [expr {$x_edge + 0.05}] [expr {$x_edge + 0.75}] [expr {$x_edge + 1.45}]]
set x_mim_edge [expr {$x_edge + 3.85}]

# x of the vertical m3 runs in the left half; the right half mirrors them with I and Q swapped.
# The tail runs land on the pair, the mid runs go between them, and VSS runs outside the unit rows.
set unit_half [expr {$columns * $unit_pitch / 2.0}]
set x_ref [expr {$casc_pitch / 2.0}]
set x_gate 2.0
set x_idac 3.4
set x_tail [list [expr {$center_gap + $pair_half}] [expr {$center_gap + 1.7 * $pair_half}]]
set x_mid [list [expr {($x_idac + [lindex $x_tail 0]) / 2.0}] [expr {-([lindex $x_tail 0] + [lindex $x_tail 1]) / 2.0}]]
set x_vss [expr {ceil(max($unit_half + 0.5, [lindex $x_tail 1] + 1.0) / $casc_pitch) * $casc_pitch}]
if {$x_vss > $array_half - 1.0 || -[lindex $x_mid 1] + 0.5 > $unit_half} {
    fail "the pair is too wide for the tail mirror's runs"
}

# Point symmetry with an even count per row keeps the checkerboard: unit (r, a) and
# (1 - r, n - 1 - a) belong to the same side.
proc side_of {r a n} {
    if {$a == $n / 2 - 1 || $a == $n / 2} { return center }
    return [expr {($r + $a) % 2 ? "q" : "i"}]
}

# tail mirror rows A and B: unit devices, source VSS
proc unit_row {r y} {
    global columns unit_pitch unit_w unit_cell unit_tracks x_vss unit_half
    set n [expr {$columns - 2}]
    set near [expr {$unit_w / 2.0 + 1.0}]
    set lines [expr {$r ? [list i [expr {$y + $near}] q [expr {$y + $near + 0.7}]] : [list i [expr {$y - $near - 0.7}] q [expr {$y - $near}]]}]
    set side [expr {$r ? "top" : "bottom"}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {($c - ($columns - 1) / 2.0) * $unit_pitch}]
        place $unit_cell $x $y
        set a [expr {$c - 1}]
        set kind [expr {$c == 0 || $c == $columns - 1 ? "dummy" : [side_of $r $a $n]}]
        if {$kind eq "center"} {
            set kind [expr {$r ? ($a == $n / 2 - 1 ? "ref_i" : "ref_q") : "dummy"}]
        }
        set drain [dict get {i mid_i q mid_q ref_i ref ref_q ref dummy VSS} $kind]
        if {$kind eq "dummy"} {
            dummy $x $y $unit_w 1 [shifted [dict get $unit_tracks VSS] $y]
        } else {
            to_track [expr {$x + [stripe 1 0]}] [shifted [dict get $unit_tracks $drain] $y]
            to_track [expr {$x + [stripe 1 1]}] [shifted [dict get $unit_tracks VSS] $y]
            gate_stub $x $y $unit_w $side [dict get $lines [string index $kind end]]
            pad_fill $x $y $unit_w [expr {$r ? "bottom" : "top"}]
        }
    }
    foreach net {mid_i mid_q VSS} {
        track [expr {-$x_vss - 0.3}] [expr {$x_vss + 0.3}] [shifted [dict get $unit_tracks $net] $y]
    }
    foreach {net line} $lines { rect m2 [expr {-$unit_half - 0.1}] [expr {$line - 0.2}] [expr {$unit_half + 0.1}] [expr {$line + 0.2}] }
    return $lines
}

# cascode rows C and D: two fingers a unit, outer stripes drain, middle stripe source
proc casc_row {r y below above} {
    global columns casc_pitch casc_fw casc_nf casc_cell casc_tracks array_half
    set n [expr {$columns - 2}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {($c - ($columns - 1) / 2.0) * $casc_pitch}]
        place $casc_cell $x $y
        set a [expr {$c - 1}]
        set kind [expr {$c == 0 || $c == $columns - 1 ? "dummy" : [side_of $r $a $n]}]
        if {$kind eq "center"} {
            set kind [expr {$r ? "dummy" : ($a == $n / 2 - 1 ? "refc_i" : "refc_q")}]
        }
        lassign [dict get {i {tail_i mid_i} q {tail_q mid_q} refc_i {local_d local_s} refc_q {local_d local_s} dummy {VSS VSS}} $kind] drain source
        if {$kind eq "dummy"} {
            dummy $x $y $casc_fw $casc_nf [shifted [dict get $casc_tracks VSS] $y]
            continue
        }
        for {set k 0} {$k <= $casc_nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            to_track [expr {$x + [stripe $casc_nf $k]}] [shifted [dict get $casc_tracks $net] $y]
        }
        for {set j 0} {$j < $casc_nf} {incr j} {
            set side [expr {$j % 2 ? "top" : "bottom"}]
            set lines [expr {$side eq "top" ? $above : $below}]
            gate_stub [expr {$x + [finger $casc_nf $j]}] $y $casc_fw $side [dict get $lines [string index $kind end]]
        }
    }
    foreach net {tail_i tail_q mid_i mid_q VSS} {
        track [expr {-$array_half}] $array_half [shifted [dict get $casc_tracks $net] $y]
    }
    foreach lines [list $below $above] {
        foreach {net line} $lines { rect m2 [expr {-$array_half}] [expr {$line - 0.2}] $array_half [expr {$line + 0.2}] }
    }
}

# tail mirror
set lines_a [unit_row 0 $y_a]
set lines_b [unit_row 1 $y_b]
set idac0 [list i [expr {$y_c - $casc_fw / 2.0 - 1.6}] q [expr {$y_c - $casc_fw / 2.0 - 0.9}]]
set idac1 [list i [expr {$y_c + $casc_fw / 2.0 + 1.7}] q [expr {$y_c + $casc_fw / 2.0 + 2.4}]]
set idac2 [list i [expr {$y_d + $casc_fw / 2.0 + 0.9}] q [expr {$y_d + $casc_fw / 2.0 + 1.6}]]
casc_row 0 $y_c $idac0 $idac1
casc_row 1 $y_d $idac1 $idac2

# substrate taps across the array; the one between C and D is li only, under the gate stubs
foreach y [list $y_t0 $y_t1 $y_t2] {
    tap_strip [expr {-$array_half - 1.5}] [expr {$y - 0.17}] [expr {$array_half + 1.5}] [expr {$y + 0.17}] 2
}
tap_strip [expr {-$array_half}] [expr {$y_tc - 0.085}] $array_half [expr {$y_tc + 0.085}] 0

# reference legs: unit drain in row B up to its cascode source in row C
set ls [shifted [dict get $casc_tracks local_s] $y_c]
set ld [shifted [dict get $casc_tracks local_d] $y_c]
set lr [shifted [dict get $unit_tracks ref] $y_b]
foreach s {-1 1} {
    set x [expr {$s * $x_ref}]
    set drain [expr {$s * $unit_pitch / 2.0 + [stripe 1 0]}]
    rect m2 [expr {min($drain, $x) - 0.3}] [lindex $lr 0] [expr {max($drain, $x) + 0.3}] [lindex $lr 1]
    rect m2 [expr {$x - 0.3}] [lindex $ls 0] [expr {$x + 0.3}] [lindex $ls 1]
    rect m2 [expr {$s * ($x_gate + 0.3)}] [lindex $ld 0] [expr {$s * 0.2}] [lindex $ld 1]
    via 2 $x [expr {[lindex $lr 0] + 1.15}] 0.4 1.8
    via 2 $x [expr {[lindex $ls 0] + 0.95}] 0.4 1.4
    rect m3 [expr {$x - 0.2}] [expr {[lindex $lr 0] + 0.15}] [expr {$x + 0.2}] [expr {[lindex $ls 1] - 0.15}]
    mark [expr {$s < 0 ? "ref_i" : "ref_q"}] m3 [expr {$x - 0.2}] $y_t1 [expr {$x + 0.2}] [expr {$y_t1 + 1.0}]
}

# vertical runs of the mirror, left half I; the right half mirrors them as Q

set y_channel [list i [expr {$y_t2 + 0.9}] q [expr {$y_t2 + 1.6}]]
foreach sx {1 -1} own {i q} {
    set gate [dict get $y_channel $own]
    run [expr {-$x_gate}] [expr {$y_res - 1.7}] [expr {$gate + 0.2}]
    foreach y [list [dict get $lines_a $own] [dict get $lines_b $own] [mid [dict get $casc_tracks local_d] $y_c] $gate] {
        land [expr {-$x_gate}] $y
    }
    run [expr {-$x_idac}] 0 [expr {[dict get $idac2 $own] + 0.2}]
    foreach lines [list $idac0 $idac1 $idac2] { land [expr {-$x_idac}] [dict get $lines $own] }
    foreach x $x_mid {
        set x [expr {-$x}]
        run $x [expr {$y_a + [lindex [dict get $unit_tracks mid_$own] 0]}] [expr {$y_d + [lindex [dict get $casc_tracks mid_$own] 1]}]
        foreach y [list $y_a $y_b] { land $x [mid [dict get $unit_tracks mid_$own] $y] }
        foreach y [list $y_c $y_d] { land $x [mid [dict get $casc_tracks mid_$own] $y] }
    }
    foreach x $x_tail {
        set x [expr {-$x}]
        run $x [expr {$y_c + [lindex [dict get $casc_tracks tail_$own] 0]}] [expr {[mid [dict get $pair_tracks tail] $y_p] + 0.2}]
        foreach y [list $y_c $y_d] { land $x [mid [dict get $casc_tracks tail_$own] $y] }
        land $x [mid [dict get $pair_tracks tail] $y_p]
    }
    set x [expr {-$x_vss}]
    run $x [expr {$y_t0 - 0.2}] [expr {$y_t2 + 0.2}]
    foreach y [list $y_t0 $y_t1 $y_t2] { land $x $y }
    foreach y [list $y_a $y_b] { land $x [mid [dict get $unit_tracks VSS] $y] }
    foreach y [list $y_c $y_d] { land $x [mid [dict get $casc_tracks VSS] $y] }
    area [expr {$x - 0.2}] [expr {$y_tc - 0.085}] [expr {$x + 0.2}] [expr {$y_tc + 0.085}]
    sky130::mcon_draw
    via 1 $x $y_tc
    land $x $y_tc
}
set sx 1
foreach {net y} $y_channel {
    rect m2 [expr {-[lindex $x_chan 1] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $x_chan 1] + 0.3}] [expr {$y + 0.2}]
    mark gate_$net m2 -0.5 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}]
}
foreach net {mid_i mid_q} {
    set band [shifted [dict get $unit_tracks $net] $y_a]
    mark $net m2 -0.5 [lindex $band 0] 0.5 [lindex $band 1]
}

# bias resistor and power-down switches; the drain is the right stripe of a switch
proc bias_side {own} {
    global y_res x_gate x_idac res_cell off_cell off_w y_t0 bias_w bias_l
    set x_res 6.0
    set x_half [expr {$bias_w / 2.0 - 0.05}]
    place $res_cell [expr {-$x_res}] $y_res
    foreach s {1 -1} target [list $x_gate $x_idac] {
        set y [expr {$y_res + $s * ($bias_l / 2.0 + 1.0)}]
        rect m1 [expr {-$x_res - $x_half}] [expr {$y - 1.0}] [expr {-$x_res + $x_half}] [expr {$y + 1.0}]
        via 1 [expr {-$x_res}] $y [expr {2 * $x_half - 0.5}] 1.6
        rect m2 [expr {-$x_res - 0.3}] [expr {$y - 0.9}] [expr {-$target + 0.3}] [expr {$y + 0.9}]
        land [expr {-$target}] $y
    }
    foreach {x y target} [list 9.0 [expr {$y_res + 1.5}] $x_idac 10.5 [expr {$y_res - 1.5}] $x_gate] {
        set x [expr {-$x}]
        place $off_cell $x $y
        via 1 [expr {$x + [stripe 1 1]}] $y
        rect m2 [expr {$x + [stripe 1 1] - 0.2}] [expr {$y - 0.2}] [expr {-$target + 0.2}] [expr {$y + 0.2}]
        land [expr {-$target}] $y
        rect m1 [expr {$x - 1.1}] [expr {$y - 0.3}] [expr {$x + [stripe 1 0]}] [expr {$y + 0.3}]
        via 1 [expr {$x - 0.95}] $y
        rect m2 -12.2 [expr {$y - 0.2}] [expr {$x - 0.8}] [expr {$y + 0.2}]
        land -12.0 $y
        gate_stub $x $y $off_w bottom 1.0
        pad_fill $x $y $off_w top
    }
    run -12.0 0 [expr {$y_t0 + 0.2}]
    land -12.0 $y_t0
}
foreach sx {1 -1} own {i q} { bias_side $own }
set sx 1

# ENB to the four switches
rect m2 -10.8 0.8 10.8 1.2

# Gilbert cells
# plate outline of the kit's MIM: m3 reaches 0.93 um past the capacitor in x and 0.2 um in y
set mim_half [expr {$neut_w / 2.0 + 0.93}]
set plate_half [expr {$neut_l / 2.0 + 0.2}]
# capm keeps 1.34 um from the other MIM's bottom plate and from the top gp line (capm.11)
set mim_step [expr {max($neut_l + 2.0, $neut_l / 2.0 + $pair_fw / 2.0 + 2.4)}]

proc gilbert {nets} {
    global bleed_vss pair_cell pair_fingers pair_fw pair_tracks tail_m1 x_pair y_p quad_cell quad_fingers quad_fw quad_tracks x_quad y_q
    global bleed_cell bleed_fw bleed_fingers x_bleed bleed bleed_nf x_si x_chan x_tail y_channel y_t2 y_top pitch
    global mim_cell x_mim_edge mim_half plate_half mim_step
    set own [dict get $nets own]
    set other [expr {$own eq "i" ? "q" : "i"}]

    # input pair, ABBA in units of two fingers, one dummy finger at each end
    place $pair_cell $x_pair $y_p
    set top [list gp [expr {$y_p + $pair_fw / 2.0 + 0.85}] gn [expr {$y_p + $pair_fw / 2.0 + 1.55}]]
    set bottom [list gn [expr {$y_p - $pair_fw / 2.0 - 0.85}] gp [expr {$y_p - $pair_fw / 2.0 - 1.55}]]
    set x0 [expr {$x_pair + [stripe $pair_fingers 0]}]
    set x1 [expr {$x_pair + [stripe $pair_fingers $pair_fingers]}]
    set xa [expr {$x_pair + [stripe $pair_fingers 1]}]
    set xb [expr {$x_pair + [stripe $pair_fingers [expr {$pair_fingers - 1}]]}]
    for {set k 0} {$k <= $pair_fingers} {incr k} {
        set x [expr {$x_pair + [stripe $pair_fingers $k]}]
        set unit [expr {($k - 2) / 2}]
        if {$k % 2 || $k == 0 || $k == $pair_fingers} {
            set end [expr {$pair_fw / 2.0 - 0.06}]
            foreach s {-1 1} {
                area [expr {$x - 0.085}] [expr {$y_p + $s * $tail_m1}] [expr {$x + 0.085}] [expr {$y_p + $s * $end}]
                sky130::mcon_draw vert
            }
        } else {
            lassign [shifted [dict get $pair_tracks [expr {$unit % 4 == 0 || $unit % 4 == 3 ? "p" : "n"}]] $y_p] lo hi
            area [expr {$x - 0.085}] $lo [expr {$x + 0.085}] $hi
            sky130::mcon_draw vert
        }
    }
    foreach band {tail tail_top} {
        set track [shifted [dict get $pair_tracks $band] $y_p]
        strap $x0 $xa $track
        strap $xb $x1 $track
        track [expr {$x0 - 0.2}] [expr {$x1 + 0.2}] $track
    }
    for {set k 2} {$k < $pair_fingers - 1} {incr k} {
        set unit [expr {($k - 2) / 2}]
        set bands [expr {$k % 2 ? {tail tail_top} : ($unit % 4 == 0 || $unit % 4 == 3 ? "p" : "n")}]
        foreach band $bands { to_track [expr {$x_pair + [stripe $pair_fingers $k]}] [shifted [dict get $pair_tracks $band] $y_p] }
    }
    # m1 over the dummy finger at each end joins the top tail track to the bottom one
    foreach {left right} [list $x0 $xa $xb $x1] {
        rect m1 [expr {$left - 0.115}] [expr {$y_p - $pair_fw / 2.0 + 0.5}] [expr {$right + 0.115}] [expr {$y_p + $pair_fw / 2.0 - 0.5}]
    }
    for {set j 0} {$j < $pair_fingers} {incr j} {
        set x [expr {$x_pair + [finger $pair_fingers $j]}]
        set side [expr {$j % 2 ? "top" : "bottom"}]
        if {$j == 0 || $j == $pair_fingers - 1} {
            tie_gate $x $y_p $pair_fw $side
            continue
        }
        set unit [expr {($j - 1) / 2}]
        set gate [expr {$unit % 4 == 0 || $unit % 4 == 3 ? "gp" : "gn"}]
        gate_stub $x $y_p $pair_fw $side [dict get [expr {$side eq "top" ? $top : $bottom}] $gate]
    }
    foreach net {p n tail} {
        set band [shifted [dict get $pair_tracks $net] $y_p]
        if {$net ne "tail"} { track [expr {$xa + 0.28}] [expr {$xb - 0.28}] $band }
        mark [dict get $nets $net] m2 [expr {$x_pair - 0.5}] [lindex $band 0] [expr {$x_pair + 0.5}] [lindex $band 1]
    }
    foreach {net y} [concat $top $bottom] {
        set reach [expr {$net eq "gp" ? $x_mim_edge + 0.05 : $x_mim_edge - 1.3}]
        rect m2 [expr {-$reach}] [expr {$y - 0.2}] [expr {$x1 + 0.1}] [expr {$y + 0.2}]
    }

    # Quad in groups of four fingers in ABBA order. A group of one source net is itself an ABBA
    # of its two devices, so all four devices share one centroid, and p faces n only between groups.
    place $quad_cell $x_quad $y_q
    set pattern {}
    for {set g 0} {$g < $quad_fingers / 4} {incr g} {
        lappend pattern {*}[dict get $nets [expr {$g % 4 == 0 || $g % 4 == 3 ? "group_a" : "group_b"}]]
    }
    lappend pattern [lindex $pattern 0]
    set low [expr {$y_q + $::quad_m1}]
    for {set k 0} {$k <= $quad_fingers} {incr k} {
        set x [expr {$x_quad + [stripe $quad_fingers $k]}]
        set track [shifted [dict get $quad_tracks [lindex $pattern $k]] $y_q]
        if {$k % 2 == 0} {
            area [expr {$x - 0.085}] $low [expr {$x + 0.085}] [lindex $track 1]
            sky130::mcon_draw vert
        }
        to_track $x $track
    }
    set x0 [expr {$x_quad + [stripe $quad_fingers 0]}]
    foreach net {OUTP OUTN} { track [expr {$x0 - 0.2}] 0 [shifted [dict get $quad_tracks $net] $y_q] }

    # quad gates: a line of each net above and below, SI up an m3 run outside, SIB inside
    set x_sb [expr {-$::center_gap + 0.6}]
    set edge [expr {$quad_fw / 2.0}]
    set lines [list bottom [list s [expr {$y_q - $edge - 0.85}] sb [expr {$y_q - $edge - 1.55}]] \
                    top [list sb [expr {$y_q + $edge + 0.85}] s [expr {$y_q + $edge + 1.55}]]]
    set xb [expr {$x_quad + [stripe $quad_fingers $quad_fingers]}]
    for {set j 0} {$j < $quad_fingers} {incr j} {
        set ends [lrange $pattern $j [expr {$j + 1}]]
        set gate [expr {[lsearch {{OUTN p} {p OUTN} {OUTP n} {n OUTP}} $ends] >= 0 ? "s" : "sb"}]
        set side [expr {$j % 2 ? "top" : "bottom"}]
        gate_stub [expr {$x_quad + [finger $quad_fingers $j]}] $y_q $quad_fw $side [dict get $lines $side $gate]
    }
    foreach side {bottom top} {
        rect m2 [expr {$x_si - 0.3}] [expr {[dict get $lines $side s] - 0.2}] [expr {$xb - 0.1}] [expr {[dict get $lines $side s] + 0.2}]
        rect m2 [expr {$x0 + 0.1}] [expr {[dict get $lines $side sb] - 0.2}] [expr {$x_sb + 0.3}] [expr {[dict get $lines $side sb] + 0.2}]
    }
    foreach net {s sb} x [list $x_si $x_sb] {
        run $x [expr {[dict get $lines bottom $net] - 0.2}] [expr {$y_top - 0.6}]
        foreach side {bottom top} { land $x [dict get $lines $side $net] }
        pin [dict get $nets $net] m3 [expr {$x - 0.2}] [expr {$y_top - 0.6}] [expr {$x + 0.2}] $y_top
    }

    # Pair drains up to the quad sources. Each net rises over the two source stripes of its own
    # that are nearest the middle of the quad, one on either side.
    set middle [expr {$quad_fingers / 2}]
    foreach net {p n} {
        set own_stripes [lsearch -all -exact $pattern $net]
        set picks [list [lindex [lmap k $own_stripes { if {$k < $middle} { set k } else continue }] end] \
                        [lindex [lmap k $own_stripes { if {$k > $middle} { set k } else continue }] 0]]
        set from [mid [dict get $pair_tracks $net] $y_p]
        set to [mid [dict get $quad_tracks $net] $y_q]
        foreach k $picks {
            set x [expr {$x_quad + [stripe $quad_fingers $k]}]
            run $x [expr {$from - 0.2}] [expr {$to + 0.2}]
            land $x $from
            land $x $to
        }
    }

    # bleed cell beside the quad: units of two fingers on a shared drain stripe in ABBA order,
    # a dummy finger at each end
    set y_bl [expr {$y_q + $::bleed_y}]
    set half [expr {$bleed_fw / 2.0}]
    set count $bleed_fingers
    set devices [lmap {drain gate} $bleed { list $drain [expr {$gate eq "own" ? $own : $other}] }]
    set above {}
    set below {}
    foreach net [lsort -unique [lmap device $devices { lindex $device 1 }]] {
        set step [expr {0.7 * [llength $above] / 2}]
        lappend above $net [expr {$y_bl + $half + 0.85 + $step}]
        lappend below $net [expr {$y_bl - $half - 0.85 - $step}]
    }
    set order {}
    for {set u 0} {$u < $bleed_nf / 2} {incr u} { lappend order {*}[expr {$u % 2 ? [lreverse $devices] : $devices}] }
    place $bleed_cell $x_bleed $y_bl
    set vss [shifted $::bleed_vss $y_q]
    set reach {}
    foreach device $order t [lsearch -all $order *] {
        lassign $device drain gate
        set x [expr {$x_bleed + [stripe $count [expr {2 * $t + 2}]]}]
        to_track $x [shifted [dict get $quad_tracks $drain] $y_q]
        if {![dict exists $reach $drain] || $x < [dict get $reach $drain]} { dict set reach $drain $x }
        foreach j [list [expr {2 * $t + 1}] [expr {2 * $t + 2}]] {
            set side [expr {$j % 2 ? "top" : "bottom"}]
            gate_stub [expr {$x_bleed + [finger $count $j]}] $y_bl $bleed_fw $side [dict get [expr {$j % 2 ? $above : $below}] $gate]
        }
    }
    for {set k 1} {$k < $count} {incr k 2} { to_track [expr {$x_bleed + [stripe $count $k]}] $vss }
    tie_gate [expr {$x_bleed + [finger $count 0]}] $y_bl $bleed_fw bottom
    tie_gate [expr {$x_bleed + [finger $count [expr {$count - 1}]]}] $y_bl $bleed_fw top
    # the outer stripe on the quad side has m1 at the bottom only, where it is joined to its neighbour
    set x_join [expr {$x_bleed + [stripe $count [expr {$count - 1}]]}]
    rect m1 [expr {$x_join - 0.115}] [expr {$y_bl - $half + 0.5}] [expr {$x_join + 0.595}] [expr {$y_bl - $half + 1.5}]
    foreach net {p n} {
        track [expr {[dict get $reach $net] - 0.2}] [expr {-$::center_gap - 0.2}] [shifted [dict get $quad_tracks $net] $y_q]
    }
    set x_end [expr {$x_bleed + [stripe $count 0] - 0.68}]
    tap_strip [expr {$x_end - 0.34}] [expr {$y_bl - $half}] $x_end [expr {$y_bl + $half}] 1
    via 1 [expr {$x_end - 0.17}] [mid $vss 0] 0.26 [expr {[lindex $vss 1] - [lindex $vss 0] - 0.1}]
    track [expr {-[lindex $x_chan 2] - 0.3}] [expr {$x_bleed + [stripe $count [expr {$count - 1}]] + 0.2}] $vss
    set x_in [expr {$x_bleed + [finger $count [expr {$count - 2}]] + 0.3}]

    # channel beside the pair: the bleed gate lines and VSS up to the bleed cell
    foreach net [dict keys $above] x [lrange $x_chan 0 [expr {[dict size $above] - 1}]] {
        set x [expr {-$x}]
        run $x [expr {[dict get $y_channel $net] - 0.2}] [expr {[dict get $above $net] + 0.2}]
        land $x [dict get $y_channel $net]
        foreach y [list [dict get $above $net] [dict get $below $net]] {
            rect m2 [expr {$x - 0.3}] [expr {$y - 0.2}] $x_in [expr {$y + 0.2}]
            land $x $y
        }
    }
    set x [expr {-[lindex $x_chan 2]}]
    run $x [expr {$y_t2 - 0.2}] [expr {[lindex $vss 1] - 0.2}]
    land $x $y_t2
    land $x [mid $vss 0]

    # neutralisation: MIM flipped so that its bottom-plate tap faces out
    set x_mim [expr {-$x_mim_edge - $mim_half}]
    set y_upper [expr {$y_p + $mim_step}]
    place $mim_cell $x_mim $y_p 1
    place $mim_cell $x_mim $y_upper 1
    set xs [expr {$x_pair + [stripe $pair_fingers 3]}]
    set y_dn [mid [dict get $pair_tracks n] $y_p]
    set y_dp [mid [dict get $pair_tracks p] $y_p]
    foreach y [list $y_dn $y_dp] {
        via 2 $xs $y 0.3 0.3
        via 3 $xs $y 0.5 0.5
    }
    # Thin m4 crosses the gate runs at right angles only. The upper plate is reached over the
    # pair's outer end, just above the IN tab, so no drain m4 runs along the IN run.
    set x_plate [expr {-$x_mim_edge - 0.8}]
    set y_entry [expr {$y_upper - $plate_half + 1.15}]
    rect m4 [expr {$xs + 0.25}] [expr {$y_dn - 0.2}] $x_plate [expr {$y_dn + 0.2}]
    rect m4 [expr {$xs + 0.25}] [expr {$y_dp - 0.25}] [expr {$xs - 0.2}] [expr {$y_entry + 0.2}]
    rect m4 [expr {$xs + 0.2}] [expr {$y_entry - 0.2}] $x_plate [expr {$y_entry + 0.2}]

    # gate lines to the bottom plates: gp to the lower MIM, gn to the upper one
    set x_gp [expr {-$x_mim_edge + 0.2}]
    set x_gn [expr {-$x_mim_edge + 1.6}]
    rect m3 [expr {$x_gp - 0.25}] [expr {[dict get $bottom gp] - 0.2}] [expr {$x_gp + 0.2}] [expr {[dict get $top gp] + 0.2}]
    land $x_gp [dict get $bottom gp]
    land $x_gp [dict get $top gp]
    set y_tab [expr {$y_upper - $plate_half + 0.3}]
    run $x_gn [expr {[dict get $bottom gn] - 0.2}] [expr {$y_tab + 0.5}]
    rect m3 [expr {-$x_mim_edge - 0.3}] $y_tab [expr {$x_gn + 0.2}] [expr {$y_tab + 0.5}]
    land $x_gn [dict get $bottom gn]
    land $x_gn [dict get $top gn]
    set x_out [expr {-$x_mim_edge - 2 * $mim_half}]
    pin [dict get $nets gp] m3 $x_out [expr {$y_p - 1.0}] [expr {$x_out + 0.4}] [expr {$y_p + 1.0}]
    pin [dict get $nets gn] m3 $x_out [expr {$y_upper - 1.0}] [expr {$x_out + 0.4}] [expr {$y_upper + 1.0}]
}

foreach sx {1 -1} nets {
    {own i gp IP gn IN s SI sb SIB group_a {OUTN p OUTP p} group_b {OUTN n OUTP n} p drain_ip n drain_in tail tail_i}
    {own q gp QP gn QN s SQ sb SQB group_a {OUTP n OUTN n} group_b {OUTP p OUTN p} p drain_qp n drain_qn tail tail_q}
} { gilbert $nets }
set sx 1

# tap between the pairs and between the quads
tap_strip -0.17 $y_t2 0.17 [expr {$y_q + $quad_fw / 2.0}] 1

# output and bias pins
foreach net {OUTP OUTN} {
    lassign [shifted [dict get $quad_tracks $net] $y_q] y0 y1
    pin $net m2 -0.5 $y0 0.5 $y1
}
foreach s {-1 1} name {IDAC_I IDAC_Q} { pin $name m3 [expr {$s * $x_idac - 0.2}] 0 [expr {$s * $x_idac + 0.2}] 0.6 }
pin ENB m2 -0.5 0.8 0.5 1.2
pin ENA m2 -1.6 0 -1.0 0.6
pin VDD m2 1.0 0 1.6 0.6
pin VSS m3 -12.2 0 -11.8 0.6

# output
file mkdir $out
select top cell
gds write $out/gilbert_core.gds
