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
    variable shift 0
    variable suffix ""
    namespace export rect wire via1 via1_tall via2 via3 via23 up stack device rail pin pitch columns fingers column_straps gate_bar
}

# Coordinates are in um. Inside a half-cell procedure, layout::side is +1
# or -1 and every x given to these helpers is mirrored by it. A half drawn
# away from the axis sets layout::shift, added to x before the mirror, and
# layout::suffix, added to its device names.

proc layout::internal {value} {
    variable grid
    return [expr {round($value / $grid)}]
}

proc layout::mirror {value} {
    variable side
    variable shift
    return [expr {$side * ($value + $shift)}]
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
    variable suffix
    set parameters [dict merge {guard 0} $args]
    set key [list $model $parameters]
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::$model {*}$parameters]
    }
    set orient [expr {$side > 0 ? "0" : "h"}]
    getcell [dict get $generated $key] $orient child 0 0 \
        parent [internal [mirror $x]] [internal $y]
    identify $name$suffix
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
    variable shift
    variable suffix
    variable generated
    set side 1
    set shift 0
    set suffix ""
    set generated {}
    units internal
    snap internal
    cellname create $cell
    load $cell
}

proc layout::finish {cell directory} {
    variable side
    variable shift
    variable grid
    set side 1
    set shift 0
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

# dtsec: one clock converter's mirror load, first stage and output inverter,
# drawn by dtsec_pair once in each half. The rows and rails named here are
# shared by both converters.
namespace eval dtsec {
    variable vss_rail {0 0.48}
    variable middle_rail {15.94 16.4}
    variable vdd_rail {43.4 43.88}
    variable well_bottom 31.9

    variable tail_y 8.26
    variable mirror_y 35.1
    variable first_x 8.5
    variable first_n_y 20.5
    variable first_p_y 37.7
    variable output_n_x 10.5
    variable output_p_x 12.0
    variable output_p_y 35.7
    variable r_x 13.5

    # metal3 risers from the lower pair row, diode and starved up
    variable diode_x -0.81
    variable starved_x 0.81

    namespace import ::layout::*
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
    wire m3 0.3 $diode_x [expr {[lindex $::dtsec_pair::rows 0] + 1.6}] $diode_x [dict get $straps D]
    via2 $starved_x [dict get $straps S]
    wire m3 0.3 $starved_x [lindex $::dtsec_pair::rows 0] $starved_x [dict get $straps S]
}

# First stage and output inverter east of the pair and mirror
proc dtsec::stages {} {
    namespace upvar ::dtsec first_x x first_n_y n_y first_p_y p_y output_n_x on_x \
        output_p_x op_x output_p_y op_y r_x r_x middle_rail middle_rail \
        vdd_rail vdd_rail starved_x starved_x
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

# dtsec_pair: both clock converters in one cell, converter 1 east and
# converter 0 its mirror image in the west, so that every net of one
# converter has the same wiring as its counterpart in the other. The tail
# row interleaves the units and resistors of both converters with each
# centroid on the axis, and its deg and tail tracks change sides at the
# axis. The input pairs form a cross-coupled quad of two rows above the
# tail row. Each row holds an 8-finger half-block of each converter,
# converter 0 west in the lower row and east in the upper row, so both
# centroids lie on the axis midway between the rows. Each half has its
# converter's mirror load over the quad and its first stage and output
# inverter further out. The upper half-blocks carry their diode and
# starved nets across the axis on track pairs that
# change places there, and their tail down to the tail track their
# converter has in that half. The clock feeders run on metal4 below,
# between and above the pair rows, each split at the axis. The middle one
# carries each half's own clkp to the A gates of the lower row and the B
# gates of the upper row, and crosses to the lower one at the axis. A
# metal3 spine in each half next to the crossing joins the lower and upper
# feeders.
namespace eval dtsec_pair {
    variable edge 45.5

    # each half's local origin, the dtsec origin, sits this far from the axis
    variable half 7.0

    # Tail row units and resistors of the east half as x and converter, the
    # west half their mirror image with the converters swapped. Converter 0
    # has its units at 1, 3 and -4 pitches and its resistors at 2, 5 and -7,
    # so both converters have their centroids on the axis.
    variable units {{5.99 0} {17.97 0} {23.96 1}}
    variable resistors {{11.98 0} {29.95 0} {41.93 1}}

    # tail row tracks on metal2, deg and tail as y for converters 0 and 1 in
    # the east half and swapped in the west half, vcs over the whole row
    variable deg_y {13.8 12.9}
    variable tail_y {12.0 11.1}
    variable vcs_y {1.86 0.83}
    variable shield_y 1.33
    variable track_end 44.2
    variable crossing_x 0.8

    # bias entry on metal3 through the bottom edge, vss shields around it
    variable vcs_x {-1.0 1.0}
    variable shields {-2.0 0 2.0}

    # pair rows, the lower holding the converter of each half
    variable rows {20.5 28.0}

    # Upper row risers local to each half, diode, starved and tail. They
    # sit on the axis side of the lower row's risers, clear of the mirror load.
    variable upper_x {-3.4 -4.2 -1.62}

    # clock feeders below, between and above the pair rows, gate strap joins
    # local to each half, clock crossing and spines at the axis
    variable feeder_y {16.7 24.1 31.6}
    variable join_x 5.0
    variable clock_x 0.5
    variable spine_x 1.3

    namespace import ::layout::*
}

# Tail row. Each item is drawn for its converter in the east half and for
# the other converter at the mirror position in the west. Every unit gate is
# strapped on both contact rows and tapped from the lower one to its
# converter's vcs track below the row.
proc dtsec_pair::tail_row {} {
    namespace upvar ::dtsec_pair units units resistors resistors deg_y deg_y \
        tail_y tail_y vcs_y vcs_y shield_y shield_y track_end track_end
    set row_y $::dtsec::tail_y
    set w 11.75
    set l 0.8
    set gate_y [expr {$row_y - $w / 2.0 - $::layout::pad_n}]
    set fingers [fingers $l 4]
    set index 0

    foreach unit $units {
        lassign $unit x converter
        foreach side {1 -1} {
            set ::layout::side $side
            set owner [expr {$side > 0 ? $converter : 1 - $converter}]
            device sky130_fd_pr__nfet_01v8 XMT$index $x $row_y w $w l $l nf 4
            incr index

            foreach y [list $gate_y [expr {2 * $row_y - $gate_y}]] {
                wire m1 0.23 [expr {$x + [lindex $fingers 0] - 0.3}] $y \
                    [expr {$x + [lindex $fingers end] + 0.3}] $y
            }
            set vcs [lindex $vcs_y $owner]
            rect m1 [expr {$x - 0.185}] $vcs [expr {$x + 0.185}] $gate_y
            via1 $x $vcs

            # sources on deg, drains on tail
            set j 0
            foreach offset [columns $l 4] {
                set y [lindex [expr {$j % 2 == 0 ? $deg_y : $tail_y}] $converter]
                via1 [expr {$x + $offset}] $y
                incr j
            }
        }
    }

    # A resistor on the lower deg track reaches it through a metal1 plate
    # over the upper half of its body.
    set index 0
    foreach resistor $resistors {
        lassign $resistor x converter
        foreach side {1 -1} {
            set ::layout::side $side
            device sky130_fd_pr__res_high_po_5p73 XRT$index $x $row_y l 10.2
            incr index
            set y [lindex $deg_y $converter]
            if {$converter == 1} {
                rect m1 [expr {$x - 2.2}] [expr {$y - 0.2}] [expr {$x + 2.2}] [expr {$row_y + 5.3}]
            }
            foreach offset {-2.0 0 2.0} {
                via1 [expr {$x + $offset}] $y
            }
            rect m1 [expr {$x - 2.845}] [expr {[lindex $::dtsec::vss_rail 1] - 0.2}] \
                [expr {$x + 2.845}] [expr {$row_y - 6.5}]
            via1 $x $shield_y
        }
    }
    set ::layout::side 1

    # tracks
    crossing [lindex $deg_y 0] [lindex $deg_y 1] $track_end $track_end
    crossing [lindex $tail_y 0] [lindex $tail_y 1] $track_end $track_end
    foreach y [concat $vcs_y $shield_y] {
        wire m2 0.3 [expr {-$track_end}] $y $track_end $y
    }
}

# Two tracks that change places at the axis, each running out to its own
# end in both halves. The net high in the west steps down to the low track
# on metal2, the other crosses over it on metal3. Only this short crossing
# differs between the converters.
proc dtsec_pair::crossing {high low high_end low_end} {
    namespace upvar ::dtsec_pair crossing_x x
    wire m2 0.4 [expr {-$high_end}] $high 0 $high 0 $low $low_end $low
    wire m2 0.4 [expr {-$low_end}] $low [expr {-$x}] $low
    via2 [expr {-$x}] $low
    wire m3 0.3 [expr {-$x}] $low [expr {-$x}] $high $x $high
    via2 $x $high
    wire m2 0.4 $x $high $high_end $high
}

# Bias entry, vcs0 and vcs1 on metal3 up from the bottom edge, each between
# two vss shields tied to the bottom rail and to the shield track
proc dtsec_pair::bias_entry {} {
    namespace upvar ::dtsec_pair vcs_x vcs_x vcs_y vcs_y shields shields shield_y shield_y
    set rail_y [expr {[::tcl::mathop::+ {*}$::dtsec::vss_rail] / 2.0}]
    foreach x $vcs_x y $vcs_y {
        wire m3 0.3 $x 0 $x $y
        via2 $x $y
    }
    foreach x $shields {
        wire m3 0.3 $x 0 $x [expr {[lindex $vcs_y 0] + 0.3}]
        stack $x $rail_y
        via2 $x $shield_y
    }
}

# Link tracks of the upper row's diode or starved, as y of the track from
# the riser to the axis and of the mirror strap that takes it on
proc dtsec_pair::link_tracks {net} {
    set strap [expr {$net eq "diode" ? $::dtsec::mirror_y - 2.0 : $::dtsec::mirror_y}]
    return [list [expr {$strap + 1.0}] $strap]
}

# Input pair half-block in one row: eight fingers whose drain columns run
# ABBA, A on the converter's clkp and B on its clkn. At this length the
# generator puts the gate contacts of alternate fingers on opposite sides,
# so each device has contacts above and below. A is strapped on metal1 just
# beyond the contacts and joined on the outer side up to the feeder above,
# B on metal2 along them and joined on the side of the axis down to the
# feeder below.
proc dtsec_pair::input_pair {row} {
    namespace upvar ::dtsec_pair join_x join_x feeder_y feeder_y tail_y tail_y \
        rows rows upper_x upper_x
    set y [lindex $rows $row]
    set below [lindex $feeder_y $row]
    set above [lindex $feeder_y [expr {$row + 1}]]
    set w 5
    set l 0.25
    device sky130_fd_pr__nfet_01v8 XMP$row 0 $y w $w l $l nf 8

    set columns [columns $l 8]
    set fingers [fingers $l 8]
    set owner {A B B A}
    set straps [dict create A [expr {$y + 1.6}] B $y tail [expr {$y - 1.6}]]

    # drains on their straps, every even column on the tail
    column_straps $columns $owner $straps tail

    # gates: finger k shares its drain column with k+1 (k even) or k (k odd),
    # and has its contact below (k even) or above (k odd)
    set pad [expr {$w / 2.0 + $::layout::pad_n}]
    foreach side {-1 1} {
        set contact_y [expr {$y + $side * $pad}]
        set strap_y [expr {$y + $side * ($pad + 0.55)}]
        set a_ends [list $join_x]
        set b_ends [list [expr {-$join_x}]]
        for {set k 0} {$k < 8} {incr k} {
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

    # A up to the feeder above, B down to the feeder below. The metal1
    # block over the strap corner keeps the via landing free of notches.
    wire m1 0.23 $join_x [expr {$y - $pad - 0.55}] $join_x $above
    rect m1 [expr {$join_x - 0.185}] [expr {$y + $pad + 0.435}] \
        [expr {$join_x + 0.185}] [expr {$above + 0.185}]
    up $join_x $above
    set inner [expr {-$join_x}]
    wire m2 0.26 $inner $below $inner [expr {$y + $pad}]
    via23 $inner $below

    # Lower row risers, diode and starved up to the mirror load and tail
    # down. The low tail track belongs, in either half, to the converter
    # drawn there.
    if {$row == 0} {
        via2 $::dtsec::diode_x [dict get $straps A]
        via2 $::dtsec::starved_x [dict get $straps B]
        set track [lindex $tail_y 1]
        via2 0 [dict get $straps tail]
        wire m3 0.3 0 $track 0 [dict get $straps tail]
        via2 0 $track
        return
    }

    # upper row risers, diode and starved up to their link tracks
    lassign $upper_x diode_x starved_x tail_x
    foreach net {diode starved} x [list $diode_x $starved_x] strap {A B} {
        set strap_y [dict get $straps $strap]
        set link [lindex [link_tracks $net] 0]
        wire m2 0.4 $x $strap_y [lindex $columns 0] $strap_y
        via2 $x $strap_y
        wire m3 0.3 $x $strap_y $x $link
        via2 $x $link
    }

    # tail down to the high tail track, which this half gives the upper block's converter
    set track [lindex $tail_y 0]
    via2 $tail_x [dict get $straps tail]
    wire m3 0.3 $tail_x $track $tail_x [dict get $straps tail]
    via2 $tail_x $track
}

# One converter's lower half-block, mirror load and stages, and
# the other converter's upper half-block, drawn in its own half
proc dtsec_pair::converter {index} {
    namespace upvar ::dtsec_pair half half
    set ::layout::side [expr {$index == 1 ? 1 : -1}]
    set ::layout::shift $half
    set ::layout::suffix _$index

    input_pair 0
    ::dtsec::mirror
    ::dtsec::stages

    # the other converter's upper half-block
    set ::layout::suffix _[expr {1 - $index}]
    input_pair 1

    set ::layout::side 1
    set ::layout::shift 0
    set ::layout::suffix ""
}

# Upper row diode and starved across the axis. In each half the link track
# of the upper half-block becomes, past the axis, the extended mirror strap
# of the same net.
proc dtsec_pair::links {} {
    namespace upvar ::dtsec_pair half half upper_x upper_x
    set strap_end [expr {$half + [lindex [columns 0.15 12] 0]}]
    foreach net {diode starved} x [lrange $upper_x 0 1] {
        crossing {*}[link_tracks $net] [expr {$half + $x}] $strap_end
    }
}

# Clock feeders. On the middle feeder clkp runs west and clkn east. Below
# the lower row clkp reaches the east half on metal4 and clkn the west half
# on metal3 under it, so the two cross at the axis. A metal3 spine in each
# half, next to the crossing, carries the lower feeder up to the upper one.
proc dtsec_pair::clocks {} {
    namespace upvar ::dtsec_pair edge edge feeder_y feeder_y half half \
        join_x join_x clock_x x spine_x spine_x
    lassign $feeder_y below middle above
    set inner [expr {$half - $join_x}]
    set outer [expr {$half + $join_x}]
    wire m4 0.4 [expr {-$edge}] $middle [expr {-$x}] $middle [expr {-$x}] $below $inner $below
    wire m4 0.4 $x $middle $edge $middle
    via3 $x $middle
    wire m3 0.3 $x $middle $x $below [expr {-$inner}] $below

    # the via to metal4 on the west join needs a metal4 landing of the minimum area
    wire m4 0.5 [expr {-$inner - 0.25}] $below [expr {-$inner + 0.25}] $below

    # Spines and upper feeders. Each spine meets the lower feeder at the metal3
    # landing of the join, on a bar as wide as the landing to leave no notch.
    foreach side {1 -1} {
        set ::layout::side $side
        wire m3 0.5 $spine_x $below $inner $below
        wire m3 0.3 $spine_x $below $spine_x $above
        via3 $spine_x $above
        wire m4 0.4 $spine_x $above $outer $above
    }
    set ::layout::side 1
}

proc dtsec_pair::draw {} {
    variable edge
    variable half
    variable vcs_x
    variable feeder_y
    layout::begin dtsec_pair

    tail_row
    bias_entry
    converter 0
    converter 1
    links
    clocks

    # rails, joined at both ends, and the well
    lassign $::dtsec::vss_rail vss_bottom vss_top
    lassign $::dtsec::middle_rail middle_bottom middle_top
    lassign $::dtsec::vdd_rail vdd_bottom vdd_top
    rail psd [expr {-$edge}] $vss_bottom $edge $vss_top
    rail psd [expr {-$edge}] $middle_bottom $edge $middle_top
    rail nsd [expr {-$edge}] $vdd_bottom $edge $vdd_top
    foreach x [list [expr {-$edge + 0.15}] [expr {$edge - 0.15}]] {
        rect m1 [expr {$x - 0.15}] $vss_bottom [expr {$x + 0.15}] $middle_top
    }
    rect nwell [expr {-$edge}] $::dtsec::well_bottom $edge [expr {$vdd_top + 0.185}]

    # ports in the schematic's order
    set clock_y [lindex $feeder_y 1]
    set r_x [expr {$half + $::dtsec::r_x}]
    pin clkp m4 [expr {-$edge + 0.4}] $clock_y
    pin clkn m4 [expr {$edge - 0.4}] $clock_y
    pin vcs0 m3 [lindex $vcs_x 0] 0.3
    pin vcs1 m3 [lindex $vcs_x 1] 0.3
    pin r0 m2 [expr {-$r_x}] [expr {$vdd_top - 0.3}]
    pin r1 m2 $r_x [expr {$vdd_top - 0.3}]
    pin vdd m1 0 [expr {($vdd_bottom + $vdd_top) / 2.0}]
    pin vss m1 0 [expr {($vss_bottom + $vss_top) / 2.0}]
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
set cells [expr {[info exists env(LAYOUT_CELLS)] ? $env(LAYOUT_CELLS) : "nonoverlap dtsec_pair dtbg"}]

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
