# Trim core layout: each leaf a cell of its own, drawn with the kit's device generators

namespace eval layout {
    variable grid 0.005

    # generator geometry of 1.8 V devices at l = 0.15 um: finger pitch, contact
    # column to gate of a single finger, diffusion edge to gate contact centre
    variable pitch 0.48
    variable column 0.22
    variable pad_n 0.275
    variable pad_p 0.32

    variable generated {}
    variable side 1
    namespace export rect wire via1 via1_tall via2 via3 via23 up stack device rail pin pitch columns fingers column_straps gate_bar
}

# Coordinates are in um. Inside a half-cell procedure, layout::side is +1
# or -1 and every x given to these helpers is mirrored by it.

proc layout::internal {value} {
    variable grid
    return [expr {round($value / $grid)}]
}

proc layout::mirror {value} {
    variable side
    return [expr {$side * $value}]
}

proc layout::box_at {x0 y0 x1 y1} {
    set x0 [mirror $x0]
    set x1 [mirror $x1]
    box values [internal [expr {min($x0, $x1)}]] [internal [expr {min($y0, $y1)}]] \
        [internal [expr {max($x0, $x1)}]] [internal [expr {max($y0, $y1)}]]
}

proc layout::rect {layer x0 y0 x1 y1} {
    box_at $x0 $y0 $x1 $y1
    paint $layer
}

# Manhattan wire of the given width through the listed points
proc layout::wire {layer width args} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x0 y0 x1 y1
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# vias, drawn by the kit's procedures on a minimum cut box
proc layout::via1 {x y} {
    box_at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

# via1 with both metals extended north and south, for columns 0.44 um apart
proc layout::via1_tall {x y} {
    box_at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    box_at [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint m1
    paint m2
}

proc layout::via2 {x y} {
    box_at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc layout::stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc layout::via3 {x y} {
    box_at [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# metal2 to metal4, and metal1 to metal4, with a metal3 landing of the
# minimum area
proc layout::via23 {x y} {
    via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $y
}

proc layout::up {x y} {
    via1 $x $y
    via23 $x $y
}

# Contact column pitch of a generator device: gate length plus contact and
# spacing, but 0.48 um at 0.15 um where interleaved gate contacts need room
proc layout::pitch {l nf} {
    set pitch [expr {$l + 0.29}]
    if {$nf > 1 && $l < 0.26} {
        set pitch [expr {max($pitch, 0.48)}]
    }
    return $pitch
}

# x offsets of the diffusion columns and of the fingers from the device centre
proc layout::columns {l nf} {
    set pitch [pitch $l $nf]
    set offsets {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend offsets [expr {($j - $nf / 2.0) * $pitch}]
    }
    return $offsets
}

proc layout::fingers {l nf} {
    set pitch [pitch $l $nf]
    set offsets {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend offsets [expr {($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    return $offsets
}

# Diffusion columns of a multi-finger device onto their metal2 straps: every
# even column to the net named even, odd column j to the owner of finger pair j/2
proc layout::column_straps {columns owner straps even} {
    for {set j 0} {$j < [llength $columns]} {incr j} {
        set net [expr {$j % 2 == 0 ? $even : [lindex $owner [expr {$j / 2}]]}]
        via1 [lindex $columns $j] [dict get $straps $net]
    }
    dict for {net y} $straps {
        wire m2 0.4 [lindex $columns 0] $y [lindex $columns end] $y
    }
}

# Poly bar that joins every finger beyond one edge of the diffusion (dir +1
# above, -1 below), over the gate contact heads
proc layout::gate_bar {x0 x1 l edge dir pad} {
    set half [expr {max($l / 2.0, 0.165)}]
    set near [expr {$edge + $dir * 0.1}]
    set far [expr {$edge + $dir * ($pad + 0.165)}]
    rect poly [expr {$x0 - $half}] [expr {min($near, $far)}] \
        [expr {$x1 + $half}] [expr {max($near, $far)}]
}

# One generator cell per parameter set (sizes as the generator takes them, w per
# finger), placed with its origin, the device centre, at x y and flipped with
# the half it belongs to. No guard ring unless asked, the rails tap the wells.
proc layout::device {model name x y args} {
    variable generated
    variable side
    set parameters [dict merge {guard 0} $args]
    set key [list $model $parameters]
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::$model {*}$parameters]
    }
    set orient [expr {$side > 0 ? "0" : "h"}]
    getcell [dict get $generated $key] $orient child 0 0 \
        parent [internal [mirror $x]] [internal $y]
    identify $name
}

# Supply rail on metal1 over a contacted tap (psd or nsd), which stops 0.18 um
# short of the ends so that an n-well ending with the rail still encloses it
proc layout::rail {type x0 y0 x1 y1} {
    set contact [expr {$type eq "psd" ? "psc" : "nsc"}]
    set middle [expr {($y0 + $y1) / 2.0}]
    lassign [lsort -real [list $x0 $x1]] x0 x1
    rect m1 $x0 $y0 $x1 $y1
    set x0 [expr {$x0 + 0.18}]
    set x1 [expr {$x1 - 0.18}]
    rect $type $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.12}] [expr {$middle - 0.085}] \
        [expr {$x1 - 0.12}] [expr {$middle + 0.085}]
    rect li [expr {$x0 + 0.04}] [expr {$middle - 0.085}] \
        [expr {$x1 - 0.04}] [expr {$middle + 0.085}]
    rect mcon [expr {$x0 + 0.12}] [expr {$middle - 0.085}] \
        [expr {$x1 - 0.12}] [expr {$middle + 0.085}]
}

proc layout::pin {name layer x y} {
    box_at [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    label $name c $layer
    port make
}

# Each top cell generates its own devices: a device cell shared with a cell
# written before comes out of the second GDS without its resistor implant.
proc layout::begin {cell} {
    variable side
    variable generated
    set side 1
    set generated {}
    units internal
    snap internal
    cellname create $cell
    load $cell
}

proc layout::finish {cell directory} {
    variable side
    variable grid
    set side 1
    load $cell
    select top cell
    set size [lmap value [box size] {format %.3f [expr {$value * $grid}]}]
    puts "layout: $cell [join $size { x }] um before implants"
    set gds [file join $directory $cell.gds]
    file mkdir $directory
    file delete $gds
    gds write $gds
    if {![file exists $gds]} {
        error "no GDS written for $cell"
    }
}

# nonoverlap: two NAND-like gates with their buffers and release inverters,
# channel 1 drawn at x > 0 and channel 0 as its mirror image. The PMOS row
# sits in one n-well under the vdd rail, the NMOS row over the vss rail, and
# the channel between them carries the gate spines (metal1), drain spines
# (metal2) and the tracks that cross them (metal3).
namespace eval nonoverlap {
    # rows
    variable vss_rail {0.125 0.535}
    variable n_top 8.175
    variable p_bottom 10.175
    variable vdd_rail {15.86 16.27}
    variable well {9.275 16.455}
    variable edge 6.05

    # device centres from the axis: release, enable, gate input, buffer
    variable f 0.5
    variable e 1.5
    variable nr 2.54
    variable pr 3.24
    variable b 5.24

    # channel tracks: open0 and the buffer inputs low, phi in the middle, open1 high
    variable low 8.525
    variable middle 9.175
    variable high 9.825

    # drain vias sit this far into the diffusion from its channel edge
    variable inset 0.35

    namespace import ::layout::*
}

proc nonoverlap::half {channel} {
    namespace upvar ::nonoverlap vss_rail vss_rail n_top n_top p_bottom p_bottom \
        vdd_rail vdd_rail f f e e nr nr pr pr b b low low middle middle high high \
        inset inset
    set ::layout::side [expr {$channel == 1 ? 1 : -1}]

    set c $::layout::column
    set p $::layout::pitch
    set n_gate [expr {$n_top + $::layout::pad_n}]
    set p_gate [expr {$p_bottom - $::layout::pad_p}]
    set n_via [expr {$n_top - $inset}]
    set p_via [expr {$p_bottom + $inset}]
    set vss_y [expr {[::tcl::mathop::+ {*}$vss_rail] / 2.0}]
    set vdd_y [expr {[::tcl::mathop::+ {*}$vdd_rail] / 2.0}]
    set vss_top [lindex $vss_rail 1]
    set vdd_bottom [lindex $vdd_rail 0]

    # PMOS row, diffusions aligned at the channel
    device sky130_fd_pr__pfet_01v8 XP${channel}F $f [expr {$p_bottom + 1.0}] \
        w 2 l 0.15 nf 1 topc 0 botc 1
    device sky130_fd_pr__pfet_01v8 XP${channel}E $e [expr {$p_bottom + 0.5}] \
        w 1 l 0.15 nf 1 topc 0 botc 1
    device sky130_fd_pr__pfet_01v8 XP${channel}R $pr [expr {$p_bottom + 2.5}] \
        w 5 l 0.15 nf 4
    device sky130_fd_pr__pfet_01v8 XP${channel}B $b [expr {$p_bottom + 2.0}] \
        w 4 l 0.15 nf 2

    # NMOS row
    device sky130_fd_pr__nfet_01v8 XN${channel}F $f [expr {$n_top - 0.5}] \
        w 1 l 0.15 nf 1 topc 1 botc 0
    device sky130_fd_pr__nfet_01v8 XN${channel}E $e [expr {$n_top - 2.0}] \
        w 4 l 0.15 nf 1 topc 1 botc 0
    device sky130_fd_pr__nfet_01v8 XN${channel}R $nr [expr {$n_top - 2.0}] \
        w 4 l 0.15 nf 1 topc 1 botc 0
    device sky130_fd_pr__nfet_01v8 XN${channel}B $b [expr {$n_top - 3.5}] \
        w 7 l 0.15 nf 2

    # single-finger sources straight to the rails
    rect m1 [expr {$f + $c - 0.115}] [expr {$p_bottom + 2.0}] \
        [expr {$f + $c + 0.115}] $vdd_bottom
    rect m1 [expr {$e - $c - 0.115}] [expr {$p_bottom + 1.0}] \
        [expr {$e - $c + 0.115}] $vdd_bottom
    rect m1 [expr {$f + $c - 0.115}] $vss_top \
        [expr {$f + $c + 0.115}] [expr {$n_top - 1.0}]
    rect m1 [expr {$e - $c - 0.115}] $vss_top \
        [expr {$e - $c + 0.115}] [expr {$n_top - 4.0}]

    # Multi-finger devices have gate contacts on both sides (the generator
    # alternates them at this length), so their sources reach the rails on metal2.
    foreach k {0 2 4} {
        set x [expr {$pr + ($k - 2) * $p}]
        via1 $x [expr {$p_bottom + 5.0 - $inset}]
        wire m2 0.26 $x [expr {$p_bottom + 5.0 - $inset}] $x $vdd_y
        via1 $x $vdd_y
    }
    foreach k {0 2} {
        set x [expr {$b + ($k - 1) * $p}]
        via1 $x [expr {$p_bottom + 4.0 - $inset}]
        wire m2 0.26 $x [expr {$p_bottom + 4.0 - $inset}] $x $vdd_y
        via1 $x $vdd_y
        via1 $x [expr {$n_top - 7.0 + $inset}]
        wire m2 0.26 $x [expr {$n_top - 7.0 + $inset}] $x $vss_y
        via1 $x $vss_y
    }

    # gate straps on the channel side: poly joins the fingers, metal1 the contacts
    set p_poly [list [expr {$p_gate - 0.165}] [expr {$p_bottom - 0.1}]]
    set n_poly [list [expr {$n_top + 0.1}] [expr {$n_gate + 0.165}]]
    rect poly [expr {$pr - 1.5 * $p - 0.075}] [lindex $p_poly 0] \
        [expr {$pr + 1.5 * $p + 0.075}] [lindex $p_poly 1]
    rect poly [expr {$b - 0.5 * $p - 0.165}] [lindex $p_poly 0] \
        [expr {$b + 0.5 * $p + 0.075}] [lindex $p_poly 1]
    rect poly [expr {$b - 0.5 * $p - 0.075}] [lindex $n_poly 0] \
        [expr {$b + 0.5 * $p + 0.165}] [lindex $n_poly 1]
    wire m1 0.23 [expr {$pr - 1.5 * $p}] $p_gate [expr {$pr + 0.5 * $p}] $p_gate

    # gate spines, pad to pad across the channel
    set landing_f [expr {$f + 0.5}]
    set landing_b [expr {$b - 0.55}]
    wire m1 0.23 $f $n_gate $landing_f $n_gate $landing_f $p_gate $f $p_gate
    rect m1 [expr {$e - 0.145}] [expr {$n_gate - 0.115}] \
        [expr {$e + 0.145}] [expr {$p_gate + 0.115}]
    rect m1 [expr {$pr - 1.5 * $p - 0.145}] [expr {$n_gate - 0.115}] \
        [expr {$nr + 0.145}] [expr {$p_gate + 0.115}]
    wire m1 0.23 [expr {$b + 0.5 * $p}] $n_gate $landing_b $n_gate \
        $landing_b $p_gate [expr {$b - 0.5 * $p}] $p_gate
    rect m1 [expr {$landing_b - 0.145}] $n_gate [expr {$landing_b + 0.145}] $p_gate

    # gate contacts on the far side, joined or grown to the minimum metal1 area
    set p_top [expr {$p_bottom + 5.0 + $::layout::pad_p}]
    set b_top [expr {$p_bottom + 4.0 + $::layout::pad_p}]
    set b_bottom [expr {$n_top - 7.0 - $::layout::pad_n}]
    wire m1 0.23 [expr {$pr - 0.5 * $p}] $p_top [expr {$pr + 1.5 * $p}] $p_top
    wire m1 0.23 [expr {$b + 0.5 * $p - 0.1}] $b_top [expr {$b + 0.5 * $p + 0.1}] $b_top
    wire m1 0.23 [expr {$b - 0.5 * $p - 0.1}] $b_bottom [expr {$b - 0.5 * $p + 0.1}] $b_bottom

    # drain spines on metal2
    set drain_f [expr {$f - $c}]
    set drain_r [expr {$pr - $p}]
    foreach x [list $drain_f $drain_r $b] {
        via1 $x $p_via
        via1 $x $n_via
        wire m2 0.26 $x $p_via $x $n_via
    }
    via1 [expr {$e + $c}] $p_via
    via1 [expr {$pr + $p}] $p_via
    wire m2 0.26 [expr {$e + $c}] $p_via [expr {$pr + $p}] $p_via

    # series node of the NMOS stack
    wire m1 0.3 [expr {$e + $c}] [expr {$n_top - 2.0}] [expr {$nr - $c}] [expr {$n_top - 2.0}]

    # gate output to the buffer
    wire m2 0.26 $drain_r $low $landing_b $low
    via1 $landing_b $low

    # phi to the release inverter
    via2 $b $middle
    stack $landing_f $middle
    wire m3 0.3 $b $middle $landing_f $middle

    # open to the other channel's enable devices, a track each
    set track [expr {$channel == 0 ? $low : $high}]
    via2 $drain_f $track
    stack [expr {-$e}] $track
    wire m3 0.3 $drain_f $track [expr {-$e}] $track
}

proc nonoverlap::draw {} {
    variable vss_rail
    variable vdd_rail
    variable well
    variable edge
    variable n_top
    variable p_bottom
    variable nr
    variable b
    variable low
    variable middle
    layout::begin nonoverlap

    half 1
    half 0

    set ::layout::side 1
    rect nwell [expr {-$edge}] [lindex $well 0] $edge [lindex $well 1]
    rail psd [expr {-$edge}] [lindex $vss_rail 0] $edge [lindex $vss_rail 1]
    rail nsd [expr {-$edge}] [lindex $vdd_rail 0] $edge [lindex $vdd_rail 1]

    # ports in the schematic's order
    set channel_middle [expr {($n_top + $p_bottom) / 2.0}]
    pin r0 m1 [expr {-$nr}] $channel_middle
    pin r1 m1 $nr $channel_middle
    pin phi0 m2 [expr {-$b}] [expr {($low + $middle) / 2.0}]
    pin phi1 m2 $b [expr {($low + $middle) / 2.0}]
    pin vdd m1 0 [expr {[::tcl::mathop::+ {*}$vdd_rail] / 2.0}]
    pin vss m1 0 [expr {[::tcl::mathop::+ {*}$vss_rail] / 2.0}]
}

# dtsec: the degenerated tail row at the bottom (tail units interleaved with
# their resistors, symmetric about the axis), the input pair and first-stage
# NMOS over a second vss rail, and the mirror and first-stage PMOS in the
# n-well under the vdd rail.
namespace eval dtsec {
    variable edge 18.8
    variable vss_rail {0 0.48}
    variable middle_rail {15.94 16.4}
    variable vdd_rail {35.9 36.38}
    variable well_bottom 24.4

    # tail row: units of 2, 4, 4 and 2 fingers around the three resistors,
    # so the outer unit is split across both ends
    variable tail_y 8.26
    variable tail_units {{-16.88 2} {-5.99 4} {5.99 4} {16.88 2}}
    variable resistors {-11.98 0 11.98}
    variable deg_y 13.8
    variable tail_net_y 12.9

    variable pair_y 20.5
    variable mirror_y 27.6
    variable first_x 8.5
    variable first_n_y 20.5
    variable first_p_y 30.2
    variable output_n_x 10.5
    variable output_p_x 12.0
    variable output_p_y 28.2
    variable r_x 13.5
    variable cap {-10.5 21.0}

    # metal3 risers from the pair: tail down, diode and starved up
    variable diode_x -0.81
    variable starved_x 0.81

    namespace import ::layout::*
}

proc dtsec::tail_row {} {
    namespace upvar ::dtsec tail_y tail_y tail_units tail_units resistors resistors \
        deg_y deg_y tail_net_y tail_net_y vss_rail vss_rail
    set w 11.75
    set l 0.8
    set gate_y [expr {$tail_y - $w / 2.0 - $::layout::pad_n}]
    set index 0

    foreach unit $tail_units {
        lassign $unit x nf
        device sky130_fd_pr__nfet_01v8 XMT$index $x $tail_y w $w l $l nf $nf
        incr index
        set fingers [fingers $l $nf]

        # gate straps on both contact rows, vcs taken from the lower one
        foreach y [list $gate_y [expr {2 * $tail_y - $gate_y}]] {
            wire m1 0.23 [expr {$x + [lindex $fingers 0] - 0.3}] $y \
                [expr {$x + [lindex $fingers end] + 0.3}] $y
        }
        via1 $x $gate_y

        # sources on deg, drains on tail
        set j 0
        foreach offset [columns $l $nf] {
            via1 [expr {$x + $offset}] [expr {$j % 2 == 0 ? $deg_y : $tail_net_y}]
            incr j
        }
    }

    set index 0
    foreach x $resistors {
        device sky130_fd_pr__res_high_po_5p73 XRT$index $x $tail_y l 10.2
        incr index
        foreach offset {-2.0 0 2.0} {
            via1 [expr {$x + $offset}] $deg_y
        }
        rect m1 [expr {$x - 2.845}] [expr {[lindex $vss_rail 1] - 0.2}] \
            [expr {$x + 2.845}] [expr {$tail_y - 6.5}]
    }

    set west [expr {[lindex $tail_units 0 0] - 0.9}]
    set east [expr {[lindex $tail_units end 0] + 0.9}]
    wire m2 0.3 $west $gate_y $east $gate_y
    wire m2 0.4 [expr {$west - 1.1}] $deg_y [expr {$east + 1.1}] $deg_y
    wire m2 0.4 [lindex $tail_units 0 0] $tail_net_y [lindex $tail_units end 0] $tail_net_y

    # vcs enters from the bottom edge on the axis, tail leaves up it
    via2 0 $gate_y
    wire m3 0.3 0 0 0 $gate_y
    via2 0 $tail_net_y
    return $gate_y
}

# Input pair: one 16-finger row whose drain columns run ABBAABBA. At this
# length the generator puts the gate contacts of alternate fingers on
# opposite sides, so each device has contacts above and below. A (clkp) is
# strapped on metal1 just beyond the contacts, B (clkn) on metal2 along them.
proc dtsec::pair {} {
    namespace upvar ::dtsec pair_y y tail_net_y tail_net_y diode_x diode_x \
        starved_x starved_x edge edge
    set w 5
    set l 0.25
    device sky130_fd_pr__nfet_01v8 XMP 0 $y w $w l $l nf 16

    set columns [columns $l 16]
    set fingers [fingers $l 16]
    set owner {A B B A A B B A}
    set straps [dict create A [expr {$y + 1.6}] B $y tail [expr {$y - 1.6}]]

    # drains on their straps, every even column on the tail
    column_straps $columns $owner $straps tail

    # gates: finger k shares its drain column with k+1 (k even) or k (k odd),
    # and has its contact below (k even) or above (k odd)
    set pad [expr {$w / 2.0 + $::layout::pad_n}]
    set a_x 5.0
    foreach side {-1 1} {
        set contact_y [expr {$y + $side * $pad}]
        set strap_y [expr {$y + $side * ($pad + 0.55)}]
        set a_ends [list [expr {-$a_x}]]
        set b_ends [list $a_x]
        for {set k 0} {$k < 16} {incr k} {
            if {($k % 2 == 0) != ($side < 0)} {
                continue
            }
            set column [expr {$k % 2 == 0 ? $k + 1 : $k}]
            set x [lindex $fingers $k]
            if {[lindex $owner [expr {$column / 2}]] eq "A"} {
                wire m1 0.23 $x $contact_y $x $strap_y
                lappend a_ends $x
            } else {
                via1 $x $contact_y
                lappend b_ends $x
            }
        }
        wire m1 0.23 [tcl::mathfunc::min {*}$a_ends] $strap_y [tcl::mathfunc::max {*}$a_ends] $strap_y
        wire m2 0.26 [tcl::mathfunc::min {*}$b_ends] $contact_y [tcl::mathfunc::max {*}$b_ends] $contact_y
    }
    wire m1 0.23 [expr {-$a_x}] [expr {$y - $pad - 0.55}] [expr {-$a_x}] [expr {$y + $pad + 0.55}]
    wire m2 0.26 $a_x [expr {$y - $pad}] $a_x [expr {$y + $pad}]

    # clkp leaves on metal1 to the west edge, clkn on metal3 to the east
    wire m1 0.23 [expr {-$edge}] $y [expr {-$a_x}] $y
    via2 $a_x $y
    wire m3 0.3 $a_x $y $edge $y

    # risers
    via2 0 [dict get $straps tail]
    wire m3 0.3 0 $tail_net_y 0 [dict get $straps tail]
    via2 $diode_x [dict get $straps A]
    via2 $starved_x [dict get $straps B]
}

# Mirror load: twelve fingers, drain columns diode, starved, diode, diode,
# starved, diode (4 + 2 columns, symmetric); all gates on diode through a
# poly bar below the row.
proc dtsec::mirror {} {
    namespace upvar ::dtsec mirror_y y diode_x diode_x starved_x starved_x vdd_rail vdd_rail
    set w 6
    set l 0.15
    device sky130_fd_pr__pfet_01v8 XML 0 $y w $w l $l nf 12

    set columns [columns $l 12]
    set fingers [fingers $l 12]
    set owner {D S D D S D}
    set straps [dict create D [expr {$y - 2.0}] S $y vdd [expr {$y + 2.0}]]
    column_straps $columns $owner $straps vdd

    set edge [expr {$y - $w / 2.0}]
    set gate_y [expr {$edge - $::layout::pad_p}]
    gate_bar [lindex $fingers 0] [lindex $fingers end] $l $edge -1 $::layout::pad_p
    wire m1 0.23 [lindex $fingers 0] $gate_y [lindex $fingers end-1] $gate_y
    set top_y [expr {2 * $y - $gate_y}]
    wire m1 0.23 [lindex $fingers 1] $top_y [lindex $fingers end] $top_y
    set link [lindex $fingers 2]
    via1 $link $gate_y
    wire m2 0.26 $link $gate_y $link [dict get $straps D]

    # sources up to the rail
    set rail_y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
    foreach x [list [lindex $columns 0] [lindex $columns end]] {
        wire m2 0.26 $x [dict get $straps vdd] $x $rail_y
        via1 $x $rail_y
    }

    # risers from the pair
    via2 $diode_x [dict get $straps D]
    wire m3 0.3 $diode_x [expr {$::dtsec::pair_y + 1.6}] $diode_x [dict get $straps D]
    via2 $starved_x [dict get $straps S]
    wire m3 0.3 $starved_x $::dtsec::pair_y $starved_x [dict get $straps S]
}

# First stage and output inverter east of the pair and mirror
proc dtsec::stages {} {
    namespace upvar ::dtsec first_x x first_n_y n_y first_p_y p_y output_n_x on_x \
        output_p_x op_x output_p_y op_y r_x r_x middle_rail middle_rail \
        vdd_rail vdd_rail starved_x starved_x edge edge
    set vss_y [expr {([lindex $middle_rail 0] + [lindex $middle_rail 1]) / 2.0}]
    set vdd_y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]

    # first stage NMOS: two fingers, sources outside
    set l 0.15
    device sky130_fd_pr__nfet_01v8 XMF1N $x $n_y w 7 l $l nf 2
    set n_columns [lmap offset [columns $l 2] {expr {$x + $offset}}]
    set n_fingers [lmap offset [fingers $l 2] {expr {$x + $offset}}]
    set n_top [expr {$n_y + 3.5}]
    gate_bar {*}$n_fingers $l $n_top 1 $::layout::pad_n
    set n_gate [expr {$n_top + $::layout::pad_n}]

    # output NMOS, one finger at 0.25 um
    device sky130_fd_pr__nfet_01v8 XMF2N $on_x $n_y w 6 l 0.25 nf 1
    set on_source [expr {$on_x - 0.27}]
    set on_drain [expr {$on_x + 0.27}]
    set on_gate [expr {$n_y + 3.0 + $::layout::pad_n}]

    # their sources to the middle rail
    set source_y [expr {$n_y - 2.5}]
    foreach column [list [lindex $n_columns 0] [lindex $n_columns 2] $on_source] {
        via1 $column $source_y
    }
    wire m2 0.3 [lindex $n_columns 0] $source_y $on_source $source_y
    set drop [expr {([lindex $n_columns 2] + $on_source) / 2.0}]
    wire m2 0.3 $drop $source_y $drop $vss_y
    via1 $drop $vss_y

    # first stage PMOS: eight fingers of 10 um, drains on odd columns
    device sky130_fd_pr__pfet_01v8 XMF1P $x $p_y w 10 l $l nf 8
    set p_columns [lmap offset [columns $l 8] {expr {$x + $offset}}]
    set p_fingers [lmap offset [fingers $l 8] {expr {$x + $offset}}]
    set p_bottom [expr {$p_y - 5.0}]
    gate_bar [lindex $p_fingers 0] [lindex $p_fingers end] $l $p_bottom -1 $::layout::pad_p
    set p_gate [expr {$p_bottom - $::layout::pad_p}]
    set first_y [expr {$p_y - 3.2}]
    set supply_y [expr {$p_y + 2.8}]
    set j 0
    foreach column $p_columns {
        via1 $column [expr {$j % 2 ? $first_y : $supply_y}]
        incr j
    }
    wire m2 0.4 [lindex $p_columns 0] $supply_y [lindex $p_columns end] $supply_y
    foreach column [list [lindex $p_columns 0] [lindex $p_columns end]] {
        wire m2 0.26 $column $supply_y $column $vdd_y
        via1 $column $vdd_y
    }

    # output PMOS
    device sky130_fd_pr__pfet_01v8 XMF2P $op_x $op_y w 6 l $l nf 1
    set op_source [expr {$op_x - 0.22}]
    set op_drain [expr {$op_x + 0.22}]
    set op_gate [expr {$op_y - 3.0 - $::layout::pad_p}]
    via1 $op_source [expr {$op_y + 2.0}]
    wire m2 0.26 $op_source [expr {$op_y + 2.0}] $op_source $vdd_y
    via1 $op_source $vdd_y

    # unused gate contacts, strapped or grown to the minimum metal1 area
    set p_top [expr {2 * $p_y - $p_gate}]
    wire m1 0.23 [lindex $p_fingers 1] $p_top [lindex $p_fingers end] $p_top
    set n_bottom [expr {2 * $n_y - $n_gate}]
    wire m1 0.23 [expr {[lindex $n_fingers 0] - 0.185}] $n_bottom \
        [expr {[lindex $n_fingers 0] + 0.185}] $n_bottom
    wire m1 0.23 [expr {$on_x - 0.185}] [expr {2 * $n_y - $on_gate}] \
        [expr {$on_x + 0.185}] [expr {2 * $n_y - $on_gate}]
    wire m1 0.23 [expr {$op_x - 0.185}] [expr {2 * $op_y - $op_gate}] \
        [expr {$op_x + 0.185}] [expr {2 * $op_y - $op_gate}]

    # starved: the NMOS upper and PMOS lower gate contacts meet on metal1
    # (finger 1 of the NMOS sits under finger 4 of the PMOS), then metal3
    # back to the starved riser
    set shared [lindex $n_fingers 1]
    wire m1 0.23 $shared $n_gate $shared $p_gate
    set tap_x [expr {[lindex $p_fingers 0] - 0.55}]
    wire m1 0.23 $tap_x $p_gate [lindex $p_fingers end-1] $p_gate
    stack $tap_x $p_gate
    wire m3 0.3 $starved_x $p_gate $tap_x $p_gate

    # first: NMOS drain, PMOS drains, both output gates
    set n_drain [lindex $n_columns 1]
    set n_drain_y [expr {$n_y + 2.0}]
    via1 $n_drain $n_drain_y
    wire m2 0.26 $n_drain $n_drain_y $n_drain $first_y
    wire m2 0.4 [lindex $p_columns 1] $first_y $op_x $first_y
    wire m2 0.26 $op_x $first_y $op_x $on_gate $on_x $on_gate
    via1 $op_x $op_gate
    via1 $on_x $on_gate

    # r: both output drains, out through the top edge
    set r_low [expr {$n_y - 1.5}]
    set r_high [expr {$op_y + 0.8}]
    via1 $on_drain $r_low
    via1 $op_drain $r_high
    wire m2 0.26 $on_drain $r_low $r_x $r_low $r_x [lindex $vdd_rail 1]
    wire m2 0.26 $op_drain $r_high $r_x $r_high
}

proc dtsec::draw {} {
    variable edge
    variable vss_rail
    variable middle_rail
    variable vdd_rail
    variable well_bottom
    variable cap
    variable pair_y
    variable starved_x
    variable r_x
    layout::begin dtsec

    set vcs_y [tail_row]
    pair
    mirror
    stages

    # starved node capacitor, its top plate from the starved riser on metal4
    lassign $cap cap_x cap_y
    device sky130_fd_pr__cap_mim_m3_1 XCS $cap_x $cap_y w 3 l 3
    set plate_x [expr {$cap_x - 0.73}]
    set link_y [expr {$::dtsec::mirror_y - 1.0}]
    via3 $starved_x $link_y
    wire m4 0.5 $starved_x $link_y $plate_x $link_y $plate_x $cap_y

    # its bottom plate to the middle rail
    set middle_y [expr {([lindex $middle_rail 0] + [lindex $middle_rail 1]) / 2.0}]
    wire m3 0.4 $cap_x [expr {$cap_y - 1.5}] $cap_x $middle_y
    stack $cap_x $middle_y

    # rails, joined at both ends, and the well
    rail psd [expr {-$edge}] [lindex $vss_rail 0] $edge [lindex $vss_rail 1]
    rail psd [expr {-$edge}] [lindex $middle_rail 0] $edge [lindex $middle_rail 1]
    rail nsd [expr {-$edge}] [lindex $vdd_rail 0] $edge [lindex $vdd_rail 1]
    foreach x [list [expr {-$edge + 0.15}] [expr {$edge - 0.15}]] {
        rect m1 [expr {$x - 0.15}] [lindex $vss_rail 0] [expr {$x + 0.15}] [lindex $middle_rail 1]
    }
    rect nwell [expr {-$edge}] $well_bottom $edge [expr {[lindex $vdd_rail 1] + 0.185}]

    # ports in the schematic's order
    pin clkp m1 [expr {-$edge + 0.4}] $pair_y
    pin clkn m3 [expr {$edge - 0.4}] $pair_y
    pin vcs m3 0 0.3
    pin r m2 $r_x [expr {[lindex $vdd_rail 1] - 0.3}]
    pin vdd m1 0 [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
    pin vss m1 0 [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
}


# dtbg: the PMOS unit sources form one common-centroid array of 9 x 32
# two-unit cells, ringed by dummy cells. Below it, one switch slice for each
# trim unit and the mid-code switches; above it, the replica row. Every net
# leaves the array on metal3 lines along the rows and metal4 buses over the
# dummy columns, except the trim units, whose metal2 tracks run straight
# down into their own slice. The trim inputs leave through the bottom edge,
# vcs0 and vcs1 through the top edge.
namespace eval dtbg {
    # Unit sources, top row first, each cell's west unit then its east unit:
    # A base of vcs1, B base of vcs0, M mid, P park, R reference, T trim,
    # D spare, a dummy at a row end. The array is point-symmetric except the
    # trim units (three tracks west and four east of every cell centre) and
    # the nine units that mirror the odd trim unit of each column pair.
    variable map {
        BTPABPABPABPABPATD
        TAMBTABMABTMATBAMB
        APBABPABPABAPBABPA
        ABABABTABABTABABAB
        APBTAPBAPBABPABPAD
        AMBABMABTTMABAMTBT
        BPABAPBAPBAPTBABPA
        DBABABATBATBABABAB
        BPATBPABPABPABPABD
        BMAATBMATBATMBAMBT
        BPABATPBAPBAPBABPA
        DBABABABABATTBABAB
        APBTAPBAPBABPABPAD
        BBTMABMABAMBATTTMB
        APBAPBATPBABAPABPA
        ARABRABRRABARBARTB
        BTRABRABATRBARBARA
        APBAPTBABPBABPABPA
        BMTTBABMABAMBAMTBT
        DAPBAPBABPABPATBPA
        BABABTTABABABABABD
        APBABPABPABPTABAPB
        TBMABMAABTAMBTATMB
        DTAPBAPBAPBAPBBAPB
        BABABABTABTABABABD
        APBABTPABPABPABAPB
        TBTMABAMTTBAMBABMA
        DAPBAPBABPABPATBPA
        BABABATBABATBABABA
        APBABPABAPBAPBABPA
        BMABTAMTBAMBATBMAT
        DTAPBAPBAPBAPBAPTB
    }
    variable counts {A 189 B 189 T 63 M 32 P 80 R 11 D 12}

    # array
    variable pitch 10.01
    variable row_pitch 1.9
    variable first_row 11.05
    variable edge 55.06
    variable tracks {west {-0.715 -2.145 -3.575} east {0.715 2.145 3.575 5.005}}

    # Row lines: the row's third net on the diffusion, A and B above and
    # below it, swapped every row so that lines of one net face each other
    # between rows and vcs0 never runs next to vcs1.
    variable line_offset 0.63

    # metal4 buses, east side; the west side swaps A and B so that vcs0 and
    # vcs1 are mirror images
    variable buses {A 46.0 B 46.8 P 47.6 M 48.4 R 49.2 V 53.7 G 54.5}

    # bank rows: XMIN, XMIP, XMP, XMS, then the mid switches and a well tap
    variable bottom_rail {0 0.4}
    variable switch_rows {1.3 2.5 3.5 4.85}
    variable mid_y 7.25

    # n-well taps inside the array, after these rows
    variable taps {8 22}
    variable tap_room 0.5

    # above the top dummy row: vdd rail, then the replica row between two
    # vss rails (set by draw)
    variable vdd_rail
    variable replica_rail
    variable replica_y
    variable top_rail

    namespace import ::layout::*
}

proc dtbg::row_y {row} {
    variable first_row
    variable row_pitch
    variable taps
    variable tap_room
    set y [expr {$first_row + $row * $row_pitch}]
    foreach tap $taps {
        if {$row > $tap} {
            set y [expr {$y + $tap_room}]
        }
    }
    return $y
}

proc dtbg::cell_x {column} {
    variable pitch
    return [expr {($column - 4) * $pitch}]
}

proc dtbg::bus_x {net side} {
    variable buses
    if {$side < 0} {
        set net [string map {A B B A} $net]
    }
    return [expr {$side * [dict get $buses $net]}]
}

# Unit array. Returns the trim tracks as {x row} pairs, west to east.
proc dtbg::array {} {
    namespace upvar ::dtbg map map counts counts tracks tracks line_offset offset \
        edge edge vdd_rail vdd_rail
    set rows [llength $map]
    set found [dict create]
    set trims {}

    # check the map before drawing it
    foreach line $map {
        if {[string length $line] != 18} {
            error "dtbg map row '$line' is not 18 units"
        }
        foreach unit [split $line ""] {
            dict incr found $unit
        }
    }
    dict for {unit count} $counts {
        if {[dict get $found $unit] != $count} {
            error "dtbg map has [dict get $found $unit] units $unit, the schematic $count"
        }
    }

    # The gate strips meet on a metal2 spine in the centre column, between
    # its trim tracks, which reaches the reference lines of rows 15 and 16.
    set spine [expr {[cell_x 4] - 1.43}]
    wire m2 0.26 $spine [expr {[row_y 0] + 0.82}] $spine [expr {[row_y [expr {$rows - 1}]] + 0.82}]
    foreach row {15 16} {
        if {[string index [lindex $map [expr {$rows - 1 - $row}]] 0] eq ""} {
            error "dtbg map has no row $row"
        }
        via2 $spine [row_y $row]
    }

    set vdd_y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
    for {set row -1} {$row <= $rows} {incr row} {
        set y [row_y $row]
        set dummy_row [expr {$row < 0 || $row == $rows}]
        set line [expr {$dummy_row ? "" : [lindex $map [expr {$rows - 1 - $row}]]}]
        set third ""
        set a_y [expr {$y + ($row % 2 ? -$offset : $offset)}]
        set b_y [expr {2 * $y - $a_y}]

        for {set column -1} {$column <= 9} {incr column} {
            set x [cell_x $column]
            device sky130_fd_pr__pfet_01v8 XU${row}_$column $x [expr {$y + 0.18}] \
                w 1 l 4 nf 2 topc 1 botc 0
            via1 $x $y
            if {$dummy_row || $column < 0 || $column > 8} {
                wire m1 0.26 [expr {$x - 4.29}] $y [expr {$x + 4.29}] $y
                rect m1 [expr {$x - 0.3}] [expr {$y + 0.4}] [expr {$x + 0.3}] [expr {$y + 0.8}]
                continue
            }
            foreach side {-1 1} half {west east} {
                set unit [string index $line [expr {2 * $column + ($side > 0)}]]
                set drain [expr {$x + $side * 4.29}]
                switch $unit {
                    D {
                        wire m1 0.26 $drain $y $x $y
                        rect m1 [expr {$drain + 0.115 * $side}] [expr {$y + 0.4}] \
                            [expr {$drain - 0.405 * $side}] [expr {$y + 0.8}]
                    }
                    T {
                        dict lappend trims "$column $half" $row
                    }
                    A {
                        via1 $drain $y
                        wire m2 0.26 $drain $y $drain $a_y
                        via2 $drain $a_y
                    }
                    B {
                        via1 $drain $y
                        wire m2 0.26 $drain $y $drain $b_y
                        via2 $drain $b_y
                    }
                    default {
                        stack $drain $y
                        set third $unit
                    }
                }
            }
        }

        # Gate strip over the row's units, spares and dummies left out: a
        # dummy is dropped from the comparison only with its gate on vdd too.
        if {$dummy_row} {
            continue
        }
        set gate_y [expr {$y + 0.82}]
        set west [expr {[cell_x 0] + ([string index $line 0] eq "D" ? 0.165 : -4.125)}]
        set east [expr {[cell_x 8] + ([string index $line 17] eq "D" ? -0.165 : 4.125)}]
        wire m1 0.23 $west $gate_y $east $gate_y
        via1 $spine $gate_y

        # row lines
        foreach net [list A B $third] y_line [list $a_y $b_y $y] {
            if {$net eq ""} {
                continue
            }
            set west [bus_x $net -1]
            set east [bus_x $net 1]
            wire m3 0.33 $west $y_line $east $y_line
            via3 $west $y_line
            via3 $east $y_line
        }
    }

    # trim units: metal1 from the drain column to the unit's own track
    set result {}
    dict for {key unit_rows} $trims {
        lassign $key column half
        set offsets [dict get $tracks $half]
        if {[llength $unit_rows] != [llength $offsets]} {
            error "dtbg map puts [llength $unit_rows] trim units in the $half half of column $column, which has [llength $offsets] tracks"
        }
        set x [cell_x $column]
        set side [expr {$half eq "west" ? -1 : 1}]
        foreach row [lsort -integer $unit_rows] offset $offsets {
            set y [row_y $row]
            set track [expr {$x + $offset}]
            wire m1 0.26 [expr {$x + $side * 4.29}] $y $track $y
            via1 $track $y
            lappend result [list $track $row]
        }
    }

    # vdd tracks from the rail down to the bottom dummy row, and the well
    # taps between rows that keep every unit within 15 um of one
    for {set column -1} {$column <= 9} {incr column} {
        set x [cell_x $column]
        wire m2 0.26 $x [row_y -1] $x $vdd_y
        via1 $x $vdd_y
    }
    foreach tap $::dtbg::taps {
        set y [expr {[row_y $tap] + 1.35}]
        rail nsd [expr {-$edge}] [expr {$y - 0.21}] $edge [expr {$y + 0.21}]
        for {set column -1} {$column <= 9} {incr column} {
            via1 [cell_x $column] $y
        }
    }
    return [lsort -real -index 0 $result]
}

# Switch slices under the array, one a trim unit, each on its unit's track:
# XMS (vcs1, gate bar) on top, XMP (park), XMIP and XMIN below it, the last
# three on one poly gate (trim). Rows carry metal3 lines of vcs1, park, vdd
# and vss. Returns nothing; the trim pins are drawn here, west to east.
proc dtbg::bank {tracks} {
    namespace upvar ::dtbg switch_rows rows mid_y mid_y bottom_rail bottom_rail
    lassign $rows xmin_y xmip_y xmp_y xms_y
    set bottom [lindex $bottom_rail 0]
    set xms_gate [expr {$xms_y - 0.57}]
    set xmin_gate [expr {$xmin_y - 0.525}]

    set index 0
    foreach track $tracks {
        lassign $track unit_x row
        set x [expr {$unit_x + 0.22}]
        set east [expr {$x + 0.22}]
        set bar [expr {$x + 0.66}]

        device sky130_fd_pr__pfet_01v8 XMS$index $x [expr {$xms_y - 0.18}] \
            w 0.5 l 0.15 nf 1 topc 0 botc 1
        device sky130_fd_pr__pfet_01v8 XMP$index $x $xmp_y \
            w 0.5 l 0.15 nf 1 topc 0 botc 0
        device sky130_fd_pr__pfet_01v8 XMIP$index $x $xmip_y \
            w 0.5 l 0.15 nf 1 topc 0 botc 0
        device sky130_fd_pr__nfet_01v8 XMIN$index $x [expr {$xmin_y - 0.155}] \
            w 0.5 l 0.15 nf 1 topc 0 botc 1
        rect poly [expr {$x - 0.075}] [expr {$xmip_y + 0.25}] [expr {$x + 0.075}] [expr {$xmp_y - 0.25}]
        rect poly [expr {$x - 0.075}] [expr {$xmin_y + 0.25}] [expr {$x + 0.075}] [expr {$xmip_y - 0.25}]

        # unit current in from its track, out to vcs1 or park
        wire m2 0.26 $unit_x [row_y $row] $unit_x $xmp_y
        via1_tall $unit_x $xms_y
        via1_tall $unit_x $xmp_y
        foreach y [list $xms_y $xmp_y] {
            via1_tall $east $y
            via2 $east $y
        }

        # inverter supplies
        foreach y [list $xmip_y $xmin_y] {
            via1_tall $unit_x $y
            via2 $unit_x $y
        }

        # local inverse up to the XMS gate
        rect m1 [expr {$east - 0.115}] $xmin_y [expr {$east + 0.115}] $xmip_y
        wire m1 0.23 $east $xmip_y $bar $xmip_y $bar $xms_gate $x $xms_gate

        # trim input from the bottom edge to the XMIN gate
        wire m2 0.26 $bar $bottom $bar $xmin_gate
        via1 $bar $xmin_gate
        wire m1 0.23 $bar $xmin_gate $x $xmin_gate
        incr index
    }

    # row lines
    foreach net {A P V G} y [list $xms_y $xmp_y $xmip_y $xmin_y] {
        set west [bus_x $net -1]
        set east [bus_x $net 1]
        wire m3 0.33 $west $y $east $y
        via3 $west $y
        via3 $east $y
    }

    # mid-code switches, sixteen fingers under each dummy column: even
    # columns vcs0, odd columns mid0, gates on vss through the G bus
    set l 0.15
    foreach side {-1 1} {
        set x [expr {$side * 50.05}]
        device sky130_fd_pr__pfet_01v8 XMSMID[expr {$side > 0}] $x $mid_y w 0.5 l $l nf 16
        set columns [lmap offset [columns $l 16] {expr {$x + $offset}}]
        set fingers [lmap offset [fingers $l 16] {expr {$x + $offset}}]
        set high [expr {$mid_y + 1.1}]
        set low [expr {$mid_y - 1.1}]
        set j 0
        foreach column $columns {
            via1_tall $column $mid_y
            wire m2 0.26 $column $mid_y $column [expr {$j % 2 ? $low : $high}]
            incr j
        }
        wire m2 0.26 [lindex $columns 0] $high [lindex $columns end] $high
        wire m2 0.26 [lindex $columns 1] $low [lindex $columns end-1] $low
        foreach net {B M} y [list $high $low] away {0.6 -0.6} {
            set bus [bus_x $net $side]
            wire m2 0.26 $bus $y $bus [expr {$y + $away}]
            via23 $bus [expr {$y + $away}]
        }

        gate_bar [lindex $fingers 0] [lindex $fingers end] $l [expr {$mid_y + 0.25}] 1 $::layout::pad_p
        set top [expr {$mid_y + 0.57}]
        set foot [expr {$mid_y - 0.57}]
        set ground [bus_x G $side]
        set reach [list [lindex $fingers 1] [lindex $fingers end] $ground]
        wire m1 0.23 [tcl::mathfunc::min {*}$reach] $top [tcl::mathfunc::max {*}$reach] $top
        wire m1 0.23 [lindex $fingers 0] $foot [lindex $fingers end-1] $foot
        up $ground $top
    }

    # n-well tap for the slices, fed by the array's vdd tracks
    rail nsd -45.0 [expr {$mid_y - 0.24}] 45.0 [expr {$mid_y + 0.24}]
    for {set column 0} {$column <= 8} {incr column} {
        set x [cell_x $column]
        wire m2 0.26 $x $mid_y $x [row_y -1]
        via1 $x $mid_y
    }
}

# Replica row: the two replica devices side by side on the axis, their
# resistors mirrored outside them with a dummy strip beyond each, and the
# park replica to the east. vcs0 and vcs1 rise from the inner drain columns
# to the top edge between metal3 shields under a metal4 plane, all on vss.
proc dtbg::replicas {} {
    namespace upvar ::dtbg replica_y y replica_rail low_rail top_rail top_rail
    set w 11.75
    set l 0.8
    set deg_y [expr {$y + 5.5}]
    set vcs_y [expr {$y - 3.5}]
    set park_y [expr {$y - 2.5}]
    set gate_low [expr {$y - $w / 2.0 - $::layout::pad_n}]
    set gate_high [expr {2 * $y - $gate_low}]
    set low_y [expr {([lindex $low_rail 0] + [lindex $low_rail 1]) / 2.0}]
    set top_y [expr {([lindex $top_rail 0] + [lindex $top_rail 1]) / 2.0}]

    # devices: name, centre, fingers, drain strap
    set devices [list [list XMREP0 -2.825 4 $vcs_y] [list XMREP1 2.825 4 $vcs_y] \
        [list XMREPP 20.445 2 $park_y]]
    foreach device $devices {
        lassign $device name x nf strap_y
        device sky130_fd_pr__nfet_01v8 $name $x $y w $w l $l nf $nf
        set columns [lmap offset [columns $l $nf] {expr {$x + $offset}}]
        set fingers [lmap offset [fingers $l $nf] {expr {$x + $offset}}]
        set j 0
        foreach column $columns {
            via1 $column [expr {$j % 2 ? $strap_y : $deg_y}]
            incr j
        }
        wire m2 0.4 [lindex $columns 0] $strap_y [lindex $columns end] $strap_y
        foreach gate_y [list $gate_low $gate_high] {
            wire m1 0.23 [expr {[lindex $fingers 0] - 0.3}] $gate_y \
                [expr {[lindex $fingers end] + 0.3}] $gate_y
        }

        # diode connection from the outer finger's lower contact
        set link [expr {$x < 0 ? [lindex $fingers 0] : [lindex $fingers end]}]
        via1 $link $gate_low
        wire m2 0.26 $link $gate_low $link $strap_y
    }

    # resistors: name, centre, kind; the dummies have both ends on vss
    set resistors [list {XRREP0 -8.815 5p73} {XRREP1 8.815 5p73} \
        {XRDUMMY0 -15.545 5p73} {XRDUMMY1 15.545 5p73} {XRREPP 23.905 2p85}]
    foreach resistor $resistors {
        lassign $resistor name x kind
        device sky130_fd_pr__res_high_po_$kind $name $x $y l 10.2
        set half [expr {$kind eq "5p73" ? 2.845 : 1.405}]
        rect m1 [expr {$x - $half}] $low_y [expr {$x + $half}] [expr {$y - 6.5}]
        if {[string match XRDUMMY* $name]} {
            rect m1 [expr {$x - $half}] [expr {$y + 6.5}] [expr {$x + $half}] $top_y
            continue
        }
        foreach offset [expr {$kind eq "5p73" ? {-2.0 0 2.0} : {-0.8 0 0.8}}] {
            via1 [expr {$x + $offset}] $deg_y
        }
    }
    wire m2 0.4 -10.815 $deg_y -0.645 $deg_y
    wire m2 0.4 0.645 $deg_y 10.815 $deg_y
    wire m2 0.4 19.355 $deg_y 24.705 $deg_y

    # vcs0 and vcs1 out through the top edge
    foreach side {-1 1} {
        via2 [expr {$side * 1.735}] $vcs_y
        wire m3 0.4 [expr {$side * 1.735}] $vcs_y [expr {$side * 1.735}] [lindex $top_rail 1]
    }
    foreach x {-3.47 0 3.47} {
        wire m3 0.4 $x [expr {$y - 2.0}] $x $top_y
        stack $x $top_y
        via3 $x [expr {$top_y - 0.8}]
    }
    rect m4 -4.2 [expr {$y - 2.0}] 4.2 [lindex $top_rail 1]
}

# metal4 buses over the dummy columns and their turns into the replica row
proc dtbg::buses {} {
    namespace upvar ::dtbg switch_rows rows mid_y mid_y bottom_rail bottom_rail \
        vdd_rail vdd_rail replica_rail replica_rail top_rail top_rail replica_y replica_y map map
    lassign $rows xmin_y xmip_y xmp_y xms_y
    set top_row [row_y [llength $map]]
    set vcs_y [expr {$replica_y - 3.5}]
    set park_y [expr {$replica_y - 2.5}]
    set middle [list $bottom_rail $vdd_rail $replica_rail $top_rail]
    lassign [lmap rail $middle {expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}}] \
        bottom_y vdd_y replica_rail_y top_y

    foreach side {-1 1} {
        set spans [dict create \
            A [list $xms_y [expr {$side > 0 ? $vcs_y : $top_row}]] \
            B [list [expr {$mid_y + 1.7}] [expr {$side < 0 ? $vcs_y : $top_row}]] \
            P [list $xmp_y [expr {$side > 0 ? $park_y : $top_row}]] \
            M [list [expr {$mid_y - 1.7}] $top_row] \
            R [list [row_y 15] [row_y 16]] \
            V [list $xmip_y $vdd_y] \
            G [list $bottom_y $top_y]]
        dict for {net span} $spans {
            set x [bus_x $net $side]
            wire m4 0.4 $x [lindex $span 0] $x [lindex $span 1]
        }

        # supplies onto their rails
        foreach y [list $bottom_y $replica_rail_y $top_y] {
            up [bus_x G $side] $y
        }
        up [bus_x V $side] $vdd_y
    }

    # vcs1 from the east A bus, vcs0 from the west B bus, park from the east
    foreach net {A B} side {1 -1} {
        set bus [bus_x $net $side]
        set end [expr {$side * 3.915}]
        wire m4 0.4 $bus $vcs_y $end $vcs_y
        via23 $end $vcs_y
    }
    wire m4 0.4 [bus_x P 1] $park_y 20.445 $park_y
    via23 20.445 $park_y
}

proc dtbg::draw {} {
    variable edge
    variable bottom_rail
    variable vdd_rail
    variable replica_rail
    variable top_rail
    variable switch_rows
    variable map
    variable replica_y
    set top [row_y [llength $map]]
    set vdd_rail [list [expr {$top + 1.25}] [expr {$top + 1.73}]]
    set replica_rail [list [expr {$top + 2.45}] [expr {$top + 2.93}]]
    set replica_y [expr {$top + 10.71}]
    set top_rail [list [expr {$top + 18.55}] [expr {$top + 19.03}]]
    layout::begin dtbg

    set tracks [array]
    bank $tracks
    replicas
    buses

    set ::layout::side 1
    foreach rail [list $bottom_rail $replica_rail $top_rail] {
        rail psd [expr {-$edge}] [lindex $rail 0] $edge [lindex $rail 1]
    }
    rail nsd [expr {-$edge}] [lindex $vdd_rail 0] $edge [lindex $vdd_rail 1]
    rect nwell [expr {-$edge}] [expr {[lindex $switch_rows 1] - 0.56}] \
        $edge [expr {[lindex $vdd_rail 1] + 0.185}]

    # ports in the schematic's order
    pin ibias m4 [bus_x R -1] [row_y 16]
    set index 0
    foreach track $tracks {
        pin trim$index m2 [expr {[lindex $track 0] + 0.88}] 0.2
        incr index
    }
    set top_y [expr {[lindex $top_rail 1] - 0.3}]
    pin vcs0 m3 -1.735 $top_y
    pin vcs1 m3 1.735 $top_y
    pin vdd m1 2.5 [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
    pin vss m1 0 [expr {([lindex $bottom_rail 0] + [lindex $bottom_rail 1]) / 2.0}]
}

# cells and output folder, LAYOUT_CELLS and LAYOUT_DIR when set
set directory [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set cells [expr {[info exists env(LAYOUT_CELLS)] ? $env(LAYOUT_CELLS) : "nonoverlap dtsec dtbg"}]

# Magic exits 0 after an uncaught script error, so errors leave with exit 1.
if {[catch {
    foreach cell $cells {
        ${cell}::draw
        layout::finish $cell $directory
    }
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
