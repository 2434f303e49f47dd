# DRAWING HELPERS
# Coordinates are in um, snapped to the 5 nm grid.
proc snapped {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snapped [expr {min($x1, $x2)}]]
    set right [snapped [expr {max($x1, $x2)}]]
    set bottom [snapped [expr {min($y1, $y2)}]]
    set top [snapped [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc cut_box {x y width height} {
    set left [snapped [expr {$x - $width / 2.0}]]
    set bottom [snapped [expr {$y - $height / 2.0}]]
    set right [snapped [expr {$left + $width}]]
    set top [snapped [expr {$bottom + $height}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

# One cut of each kind, centred at x y; a longer cut where height is given
proc mcon {x y {width 0.17} {height 0.17}} {
    cut_box $x $y $width $height
    sky130::mcon_draw
}

proc via1 {x y {width 0.26} {height 0.26}} {
    cut_box $x $y $width $height
    sky130::via1_draw
}

proc via2 {x y {width 0.28} {height 0.28}} {
    cut_box $x $y $width $height
    sky130::via2_draw
}

proc via3 {x y {width 0.32} {height 0.32}} {
    cut_box $x $y $width $height
    sky130::via3_draw
}

# Via stack from metal1 up to metal3, with landing pads wide enough for the wires
proc stack13 {x y} {
    via1 $x $y
    via2 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Substrate ring (p-tap, li only) on the centre lines of the given box
proc substrate_ring {x1 y1 x2 y2} {
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    sky130::subconn_guard_draw
}

# Horizontal n-tap strip on li, as one side of the kit's guard ring
proc well_tap_strip {x1 x2 y} {
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect nsubdiffcont [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect nsubdiff $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# Metal1 over a stretch of a li ring, with contacts every micron
proc ring_tap {x1 y1 x2 y2} {
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        set y $y1
        for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.3} {set x [expr {$x + 1.0}]} {
            mcon $x $y
        }
        hwire metal1 $x1 $x2 $y 0.26
    } else {
        set x $x1
        for {set y [expr {$y1 + 0.5}]} {$y < $y2 - 0.3} {set y [expr {$y + 1.0}]} {
            mcon $x $y
        }
        vwire metal1 $x $y1 $y2 0.26
    }
}

# KIT DEVICES
# Each distinct device is generated once and placed as often as needed.
array set generated {}

proc device {type params} {
    global generated
    set key "$type $params"
    if {![info exists generated($key)]} {
        set merged [sky130::${type}_check [dict merge [sky130::${type}_defaults] $params]]
        set generated($key) [magic::gencell_makecell sky130::$type {*}$merged]
    }
    return $generated($key)
}

# Place a cell with its origin at x y
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snapped $x]um [snapped $y]um
    identify $name
}

# A strip of res_high_po whose lower contact starts at y_bottom. Its metal1 pads are centred
# 1.0825 um above y_bottom and 3.0775 um above the top of the body.
proc resistor {name width length x y_bottom} {
    set type [expr {$width < 1.0 ? "sky130_fd_pr__res_high_po_0p35" : "sky130_fd_pr__res_high_po_1p41"}]
    set cell [device $type [list w $width l $length nx 1 guard 0]]
    place $cell $name $x [expr {$y_bottom + $length / 2.0 + 2.08}]
}

# Join pads of neighbouring strips with metal1; pads are 2.105 um tall and narrower than the strip
proc pad_bar {x1 x2 y width} {
    set half [expr {$width / 2.0 - 0.05}]
    rect metal1 [expr {$x1 - $half}] [expr {$y - 1.0525}] [expr {$x2 + $half}] [expr {$y + 1.0525}]
}

load tupref_core
box values 0 0 0 0

# FLOORPLAN
set pitch_wide 1.89
set pitch_narrow 0.83
set y_strips 40.0
set x_trim 10.0
set x_branch [expr {$x_trim + 27 * $pitch_wide}]
set x_divider [expr {$x_branch + 34 * $pitch_wide}]

# TRIM STRING
# The 21 units of 3.07k lie in one row in string order between two dummies; R0 ends the row
# between two dummies of its own length, the left one also the units' end dummy.
set unit 12.10
set r0_length 67.7
proc trim_x {index} {
    global x_trim pitch_wide
    return [expr {$x_trim + $index * $pitch_wide}]
}
set index 0
foreach name {dummy_trim_0 XRb0a XRb0b XRb0c XRb0d XRb1a XRb1b XRb2 XRb3a XRb3b XRb4a XRb4b XRb4c XRb4d
        XRb5a XRb5b XRb5c XRb5d XRb5e XRb5f XRb5g XRb5h} {
    resistor $name 1.41 $unit [trim_x $index] $y_strips
    incr index
}
set trim_bottom [expr {$y_strips + 1.0825}]
set trim_top [expr {$y_strips + $unit + 3.0775}]
resistor dummy_trim_1 1.41 $r0_length [trim_x 22] $y_strips
resistor XR0 1.41 $r0_length [trim_x 23] $y_strips
resistor dummy_trim_2 1.41 $r0_length [trim_x 24] $y_strips
set r0_top [expr {$y_strips + $r0_length + 3.0775}]

# parallel units share a bar, series units turn at alternate ends
foreach {first last} {1 6  7 8  9 10  11 12  13 14  15 16  17 18  19 20  21 21  23 23} {
    pad_bar [trim_x $first] [trim_x $last] $trim_bottom 1.41
}
foreach {first last} {1 4  5 7  8 9  10 11  12 13  14 15  16 17  18 19  20 21} {
    pad_bar [trim_x $first] [trim_x $last] $trim_top 1.41
}

set trim_ring [list [expr {[trim_x 0] - 1.79}] [expr {$y_strips - 1.085}] \
    [expr {[trim_x 24] + 1.79}] [expr {$r0_top + 2.15}]]
substrate_ring {*}$trim_ring

# metal1 on the left, top and right sides, the top open where R0 leaves
lassign $trim_ring ring_left ring_bottom ring_right ring_top
set x_r0 [trim_x 23]
ring_tap $ring_left $ring_bottom $ring_left $ring_top
ring_tap $ring_left $ring_top [expr {$x_r0 - 0.75}] $ring_top
ring_tap [expr {$x_r0 + 0.75}] $ring_top $ring_right $ring_top
ring_tap $ring_right $ring_bottom $ring_right $ring_top
# dummies to the ring
foreach y [list $trim_bottom $trim_top] {
    rect metal1 $ring_left [expr {$y - 0.95}] [trim_x 0] [expr {$y + 0.95}]
}
set x [trim_x 22]
ring_tap [expr {$x - 0.6}] $ring_bottom [expr {$x + 0.6}] $ring_bottom
vwire metal1 $x $ring_bottom $trim_bottom 0.4
vwire metal1 $x $r0_top $ring_top 0.4
foreach y [list $trim_bottom $r0_top] {
    rect metal1 [trim_x 24] [expr {$y - 0.95}] $ring_right [expr {$y + 0.95}]
}

# TAP CHANNEL
# Seven metal2 tracks under the string carry VREF and the taps to the switches below.
set channel {vref 34.4 tap1 33.6 tap2 32.8 tap3 32.0 tap4 31.2 tap5 30.4 tap6 29.6}
proc track {net} {
    global channel
    return [dict get $channel $net]
}
foreach {net x} [list tap1 [trim_x 3.5] tap3 [trim_x 7.5] tap4 [trim_x 9.5] tap5 [trim_x 13.5] \
        tap6 [trim_x 21] tap6 [trim_x 23]] {
    vwire metal1 $x [track $net] $trim_bottom 0.4
    via1 $x [track $net]
}
# vref and tap2 leave the top of the string to the left, then down on metal3
set x_vref_riser [expr {$ring_left - 2.0}]
set x_tap2_riser [expr {$ring_left - 3.0}]
foreach {net x y x_riser} [list vref [trim_x 2.5] [expr {$trim_top + 3.0}] $x_vref_riser \
        tap2 [trim_x 6] [expr {$trim_top + 4.0}] $x_tap2_riser] {
    vwire metal1 $x $trim_top $y 0.4
    via1 $x $y
    hwire metal2 $x_riser $x $y 0.4
    via2 $x_riser $y
    vwire metal3 $x_riser [track $net] $y 0.4
    via2 $x_riser [track $net]
}

# BRANCH RESISTORS
# R1a and R1b in twelve strips each, interleaved, with R2's four strips in the middle, the two
# base resistors next to the end dummies: R1a, R1b and R2 share one centroid and one gradient.
set branch_length 81.95
set r2_length 61.09
set base_length 81.45
proc branch_x {index} {
    global x_branch pitch_wide
    return [expr {$x_branch + $index * $pitch_wide}]
}
set r1a_strips {2 4 6 8 10 12 19 21 23 25 27 29}
set r1b_strips {3 5 7 9 11 13 18 20 22 24 26 28}
set count 1
foreach index $r1a_strips {
    resistor XR1a_$count 1.41 $branch_length [branch_x $index] $y_strips
    incr count
}
set count 1
foreach index $r1b_strips {
    resistor XR1b_$count 1.41 $branch_length [branch_x $index] $y_strips
    incr count
}
# R2 is shorter than R1: raised by half the difference, it shares R1's centre in y too
set r2_y [expr {$y_strips + ($branch_length - $r2_length) / 2.0}]
foreach count {1 2 3 4} index {14 15 16 17} {
    resistor XR2_$count 1.41 $r2_length [branch_x $index] $r2_y
}
# the base resistors are R2's kind and width, 81.45 um long (19.0 kOhm), so they track R2 over
# temperature and corners
resistor XRbase1 1.41 $base_length [branch_x 1] $y_strips
resistor XRbase24 1.41 $base_length [branch_x 30] $y_strips
resistor dummy_branch_0 1.41 $branch_length [branch_x 0] $y_strips
resistor dummy_branch_1 1.41 $branch_length [branch_x 31] $y_strips
set branch_bottom [expr {$y_strips + 1.0825}]
set branch_top [expr {$y_strips + $branch_length + 3.0775}]
set r2_bottom [expr {$r2_y + 1.0825}]
set r2_top [expr {$r2_y + $r2_length + 3.0775}]
set base_top [expr {$y_strips + $base_length + 3.0775}]

set branch_ring [list [expr {[branch_x 0] - 1.79}] [expr {$y_strips - 1.085}] \
    [expr {[branch_x 31] + 1.79}] [expr {$y_strips + $branch_length + 4.16 + 1.085}]]
substrate_ring {*}$branch_ring
lassign $branch_ring ring_left ring_bottom ring_right ring_top
foreach {x_ring x_pad} [list $ring_left [branch_x 0] $ring_right [branch_x 31]] {
    ring_tap $x_ring [expr {$ring_bottom + 1}] $x_ring [expr {$ring_top - 1}]
    rect metal1 $x_ring [expr {$branch_top - 0.95}] $x_pad [expr {$branch_top + 0.95}]
}
# the dummies' feet and the base resistors' feet to the ring: vss
rect metal1 $ring_left [expr {$branch_bottom - 0.95}] [branch_x 1] [expr {$branch_bottom + 0.95}]
rect metal1 [branch_x 30] [expr {$branch_bottom - 0.95}] $ring_right [expr {$branch_bottom + 0.95}]

# hop tracks: each chain turns at alternate ends, R1a on the inner track, R1b on the outer
set hop_a_bottom [expr {$y_strips - 2.0}]
set hop_b_bottom [expr {$y_strips - 2.8}]
set hop_a_top [expr {$y_strips + $branch_length + 6.2}]
set hop_b_top [expr {$hop_a_top + 0.8}]
set vb_track [expr {$hop_a_top + 1.6}]
set vtop_track [expr {$hop_a_top + 2.4}]
set base1_track [expr {$vtop_track + 0.8}]
set base24_track [expr {$vtop_track + 1.6}]
# The far strip's pad may sit at another height (R2 is shorter than R1)
proc hop {from to y_pad y_track {y_pad_to ""}} {
    if {$y_pad_to eq ""} {
        set y_pad_to $y_pad
    }
    foreach x [list [branch_x $from] [branch_x $to]] y [list $y_pad $y_pad_to] {
        vwire metal1 $x $y $y_track 0.4
        via1 $x $y_track
    }
    hwire metal2 [branch_x $from] [branch_x $to] $y_track 0.4
}
foreach strips [list $r1a_strips $r1b_strips] y_bottom [list $hop_a_bottom $hop_b_bottom] \
        y_top [list $hop_a_top $hop_b_top] {
    for {set k 0} {$k < 11} {incr k} {
        set from [lindex $strips $k]
        set to [lindex $strips [expr {$k + 1}]]
        if {$k % 2 == 0} {
            hop $from $to $branch_bottom $y_bottom
        } else {
            hop $from $to $branch_top $y_top
        }
    }
}
pad_bar [branch_x 2] [branch_x 3] $branch_top 1.41
# R2 from vb at the top of its first strip, turning at alternate ends, to emitter24 at the top
pad_bar [branch_x 14] [branch_x 15] $r2_bottom 1.41
pad_bar [branch_x 15] [branch_x 16] $r2_top 1.41
pad_bar [branch_x 16] [branch_x 17] $r2_bottom 1.41
hop 14 28 $r2_top $vb_track $branch_top

# R0 reaches vtop over its own track
set x [expr {[branch_x 2.5]}]
vwire metal1 $x $branch_top $vtop_track 0.4
via1 $x $vtop_track
vwire metal1 [trim_x 23] $r0_top $vtop_track 0.4
via1 [trim_x 23] $vtop_track
hwire metal2 [trim_x 23] $x $vtop_track 0.4

# OUTPUT DIVIDER
# Rt and the thirty strips of the bottom leg in one row between dummies, turning at alternate ends.
set divider_length 79.23
proc divider_x {index} {
    global x_divider pitch_narrow
    return [expr {$x_divider + $index * $pitch_narrow}]
}
resistor dummy_divider_0 0.35 $divider_length [divider_x 0] $y_strips
set rt_length 44
resistor XRt 0.35 $rt_length [divider_x 1] $y_strips
set index 2
for {set leg 1} {$leg <= 6} {incr leg} {
    for {set strip 1} {$strip <= 5} {incr strip} {
        resistor XRd${leg}_$strip 0.35 $divider_length [divider_x $index] $y_strips
        incr index
    }
}
resistor dummy_divider_1 0.35 $divider_length [divider_x 32] $y_strips
set divider_bottom [expr {$y_strips + 1.0825}]
set divider_top [expr {$y_strips + $divider_length + 3.0775}]
set rt_top [expr {$y_strips + $rt_length + 3.0775}]
for {set index 1} {$index <= 31} {incr index 2} {
    pad_bar [divider_x $index] [divider_x [expr {$index + 1}]] $divider_bottom 0.35
}
for {set index 2} {$index <= 30} {incr index 2} {
    pad_bar [divider_x $index] [divider_x [expr {$index + 1}]] $divider_top 0.35
}
set divider_ring [list [expr {[divider_x 0] - 1.26}] [expr {$y_strips - 1.085}] \
    [expr {[divider_x 32] + 1.26}] [expr {$y_strips + $divider_length + 4.16 + 1.085}]]
substrate_ring {*}$divider_ring
lassign $divider_ring ring_left ring_bottom ring_right ring_top
foreach {x_ring x_pad} [list $ring_left [divider_x 0] $ring_right [divider_x 32]] {
    ring_tap $x_ring [expr {$ring_bottom + 1}] $x_ring [expr {$ring_top - 1}]
    foreach y [list $divider_bottom $divider_top] {
        rect metal1 $x_ring [expr {$y - 0.95}] $x_pad [expr {$y + 0.95}]
    }
}
# vref from the top of Rt down the right side to its track
set x_vref_drop [expr {$ring_right + 2.0}]
set y [expr {$ring_top + 1.5}]
vwire metal1 [divider_x 1] $rt_top $y 0.4
via1 [divider_x 1] $y
hwire metal2 [divider_x 1] $x_vref_drop $y 0.4
via2 $x_vref_drop $y
vwire metal3 $x_vref_drop [track vref] $y 0.4
via2 $x_vref_drop [track vref]
# vtap leaves at the bottom
set vtap_x [expr {[divider_x 1.5]}]
set vtap_y [expr {$y_strips - 3.0}]
vwire metal1 $vtap_x $vtap_y $divider_bottom 0.4

# PNP ARRAY
# Q1 in the centre of a 5x5 common-centroid block with the twenty-four units of Q2 round it, and
# a ring of dummies round the block so every active unit sees the same neighbours.
set pnp sky130_fd_pr__rf_pnp_05v5_W0p68L0p68
set pnp_pitch 3.72
set x_pnp [expr {[branch_x 15.5] - 3.5 * $pnp_pitch - 0.13}]
set y_pnp [expr {$vtop_track + 6.0}]
proc pnp_origin {column row} {
    global x_pnp y_pnp pnp_pitch
    return [list [expr {$x_pnp + $column * $pnp_pitch}] [expr {$y_pnp + $row * $pnp_pitch}]]
}
proc emitter {column row} {
    lassign [pnp_origin $column $row] x y
    return [list [expr {$x + 1.99}] [expr {$y + 1.99}]]
}
# contact on the lower side of a unit's base ring
proc base {column row} {
    lassign [pnp_origin $column $row] x y
    return [list [expr {$x + 1.99}] [expr {$y + 1.125}]]
}
set q2_count 0
set dummy_count 0
foreach row {0 1 2 3 4 5 6} {
    foreach column {0 1 2 3 4 5 6} {
        lassign [pnp_origin $column $row] x y
        set active [expr {$row >= 1 && $row <= 5 && $column >= 1 && $column <= 5}]
        if {$row == 3 && $column == 3} {
            set name XQ1
        } elseif {$active} {
            set name XQ2_$q2_count
            incr q2_count
        } else {
            set name dummy_pnp_$dummy_count
            incr dummy_count
        }
        place $pnp $name $x $y
        if {$active} {
            lassign [base $column $row] xb yb
            mcon $xb $yb
        } else {
            # dummy base to collector and emitter to base: every terminal is vss
            rect locali [expr {$x + 0.5}] [expr {$y + 1.8}] [expr {$x + 1.1}] [expr {$y + 2.2}]
            rect locali [expr {$x + 1.2}] [expr {$y + 1.8}] [expr {$x + 1.7}] [expr {$y + 2.2}]
        }
    }
}
set pnp_size [expr {6 * $pnp_pitch + 3.98}]
# substrate guard ring round the whole array
set pnp_ring [list [expr {$x_pnp - 1.0}] [expr {$y_pnp - 1.0}] \
    [expr {$x_pnp + $pnp_size + 1.0}] [expr {$y_pnp + $pnp_size + 1.0}]]
substrate_ring {*}$pnp_ring
lassign $pnp_ring ring_left ring_bottom ring_right ring_top
# the dummies' collectors meet the ring on li
foreach side {0 1 2 3} {
    set x [expr {$x_pnp + $pnp_size / 2.0}]
    set y [expr {$y_pnp + $pnp_size / 2.0}]
    switch $side {
        0 { rect locali [expr {$ring_left}] [expr {$y - 1}] [expr {$x_pnp + 0.4}] [expr {$y + 1}] }
        1 { rect locali [expr {$x_pnp + $pnp_size - 0.4}] [expr {$y - 1}] $ring_right [expr {$y + 1}] }
        2 { rect locali [expr {$x - 1}] $ring_bottom [expr {$x + 1}] [expr {$y_pnp + 0.4}] }
        3 { rect locali [expr {$x - 1}] [expr {$y_pnp + $pnp_size - 0.4}] [expr {$x + 1}] $ring_top }
    }
}
ring_tap $ring_left [expr {$ring_bottom + 1}] $ring_left [expr {$ring_top - 1}]
ring_tap $ring_right [expr {$ring_bottom + 1}] $ring_right [expr {$ring_top - 1}]

# emitters: each row of Q2 on metal2, the middle row in two halves round Q1, joined by metal3
# columns on the four outer columns; Q1 leaves on its own metal3 column
foreach row {1 2 3 4 5} {
    foreach column {1 2 3 4 5} {
        lassign [emitter $column $row] x y
        via1 $x $y
    }
}
foreach row {1 2 4 5} {
    lassign [emitter 1 $row] x1 y
    lassign [emitter 5 $row] x5 y
    hwire metal2 $x1 $x5 $y 0.4
}
foreach {left right} {1 2 4 5} {
    lassign [emitter $left 3] x1 y
    lassign [emitter $right 3] x2 y
    hwire metal2 $x1 $x2 $y 0.4
}
set emitter24_y [expr {$y_pnp - 2.5}]
set va_y [expr {$y_pnp - 3.3}]
foreach column {1 2 4 5} {
    lassign [emitter $column 5] x y5
    foreach row {1 2 3 4 5} {
        lassign [emitter $column $row] x y
        via2 $x $y
    }
    vwire metal3 $x $emitter24_y $y5 0.4
    via2 $x $emitter24_y
}
lassign [emitter 1 1] x1
lassign [emitter 5 1] x5
vwire metal1 [branch_x 17] $r2_top $emitter24_y 0.4
via1 [branch_x 17] $emitter24_y
hwire metal2 $x1 $x5 $emitter24_y 0.4
# Q1 to va, down to the end of R1a and up to the amplifier
lassign [emitter 3 3] x_va y
via2 $x_va $y
set va_top [expr {$y_pnp + $pnp_size + 3.0}]
vwire metal3 $x_va $va_y $va_top 0.4
via2 $x_va $va_y
hwire metal2 $x_va [branch_x 29] $va_y 0.4
vwire metal1 [branch_x 29] $branch_top $va_y 0.4
via1 [branch_x 29] $va_y

# bases: Q2's on a metal1 line along each row, the middle row in two halves, joined by metal1
# columns in the collector gaps at both sides of the block and led from the right one down to
# Rbase24; Q1's on a stub of its own, down on metal3 beside its emitter column to Rbase1
lassign [pnp_origin 1 0] x_base_left
lassign [pnp_origin 6 0] x_base_right
set x_base_left [expr {$x_base_left + 0.1}]
set x_base_right [expr {$x_base_right + 0.1}]
foreach row {1 2 4 5} {
    lassign [base 1 $row] - y
    hwire metal1 $x_base_left $x_base_right $y 0.26
}
lassign [base 2 3] x2 y_base_mid
lassign [base 4 3] x4
hwire metal1 $x_base_left [expr {$x2 + 0.3}] $y_base_mid 0.26
hwire metal1 [expr {$x4 - 0.3}] $x_base_right $y_base_mid 0.26
lassign [base 1 1] - y_base_low
lassign [base 1 5] - y_base_high
vwire metal1 $x_base_left $y_base_low $y_base_high 0.26
vwire metal1 $x_base_right $base24_track $y_base_high 0.26
via1 $x_base_right $base24_track
hwire metal2 $x_base_right [branch_x 30] $base24_track 0.4
vwire metal1 [branch_x 30] $base_top $base24_track 0.4
via1 [branch_x 30] $base24_track
lassign [base 3 3] x_q1_base y_q1_base
set x_base1 [expr {$x_q1_base - 0.865}]
hwire metal1 $x_base1 [expr {$x_q1_base + 0.3}] $y_q1_base 0.26
stack13 $x_base1 $y_q1_base
vwire metal3 $x_base1 $base1_track $y_q1_base 0.4
via2 $x_base1 $base1_track
hwire metal2 [branch_x 1] $x_base1 $base1_track 0.4
vwire metal1 [branch_x 1] $base_top $base1_track 0.4
via1 [branch_x 1] $base1_track

# MOS HELPERS
# Centre lines of a generated device's guard ring, in um about its origin (none without a ring)
proc ring_of {cell} {
    set fixed [cellname property $cell FIXED_BBOX]
    if {$fixed eq ""} {
        return {0 0 0 0}
    }
    lassign $fixed x1 y1 x2 y2
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# Height of a generated device's diffusion centre above its origin; it moves off centre when
# the gate has contacts on one side only
proc active_offset {cell} {
    load $cell
    select top cell
    box values {*}[select bbox]
    select clear
    select area [expr {[string match *pfet* $cell] ? "pdiff" : "ndiff"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load tupref_core
    return [expr {($y1 + $y2) / 400.0}]
}

# A placed MOS: origin, finger pitch, diffusion centre and ring, for the wiring below
proc place_mos {name type params x y} {
    set cell [device $type $params]
    place $cell $name $x $y
    set length [dict get $params l]
    set centre [expr {$y + [active_offset $cell]}]
    lassign [ring_of $cell] x1 y1 x2 y2
    return [dict create type $type x $x y $centre pitch [expr {$length + 0.29}] nf [dict get $params nf] \
        w [dict get $params w] l $length \
        ring [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]]
}

# x of source/drain strip k (0 .. nf) and of gate k (0 .. nf-1)
proc strip_x {device k} {
    return [expr {[dict get $device x] + ($k - [dict get $device nf] / 2.0) * [dict get $device pitch]}]
}
proc gate_x {device k} {
    return [expr {[dict get $device x] + ($k - ([dict get $device nf] - 1) / 2.0) * [dict get $device pitch]}]
}

# y of the gate contacts above (side 1) or below (side -1) the channel
proc gate_y {device side} {
    set reach [expr {[string match *pfet* [dict get $device type]] ? 0.32 : 0.275}]
    return [expr {[dict get $device y] + $side * ([dict get $device w] / 2.0 + $reach)}]
}

# Bar over all gate contacts on one side
proc gate_bar {device side} {
    set half [expr {([dict get $device l] - 0.04) / 2.0}]
    set y [gate_y $device $side]
    rect metal1 [expr {[gate_x $device 0] - $half}] [expr {$y - 0.115}] \
        [expr {[gate_x $device [expr {[dict get $device nf] - 1}]] + $half}] [expr {$y + 0.115}]
}

# Via1 on strip k over the given height, centred at y
proc strip_via {device k y height} {
    via1 [strip_x $device $k] $y 0.26 $height
}

# Dummy: gate contact tied to its first strip
proc dummy_gate {device} {
    set x [strip_x $device 0]
    set y [gate_y $device 1]
    rect metal1 [expr {$x - 0.115}] [expr {[dict get $device y] + [dict get $device w] / 2.0 - 0.3}] \
        [expr {$x + 0.5}] [expr {$y + 0.115}]
}

# SEGMENT SWITCHES
# One row, each switch in its own ring with the rings 0.6 um apart so the wells merge; the ring's
# top side is the vdd rail. Even strips go to the upper strap, odd strips to the lower.
set switch_list {XS0a 64 tap1 vref  XS0b 64 tap1 vref  XS1 64 tap1 tap2  XS2 32 tap3 tap2
    XS3 16 tap3 tap4  XS4 8 tap5 tap4  XS5 4 tap5 tap6}
set switch_params {w 9 l 0.35 topc 0 botc 1 viagt 100}
set switch_ring_top 27.6
set x_next [expr {$x_trim - 3.0}]
set switches {}
set drop_x {}
foreach {name fingers upper lower} $switch_list {
    set params [dict merge $switch_params [list nf $fingers]]
    set cell [device sky130_fd_pr__pfet_01v8_lvt $params]
    lassign [ring_of $cell] x1 y1 x2 y2
    set x [expr {$x_next - $x1}]
    set device [place_mos $name sky130_fd_pr__pfet_01v8_lvt $params $x [expr {$switch_ring_top - $y2}]]
    set x_next [expr {$x + $x2 + 0.6}]
    set y [dict get $device y]
    set upper_y [expr {$y + 2.3}]
    set lower_y [expr {$y - 2.3}]
    for {set k 0} {$k <= $fingers} {incr k} {
        strip_via $device $k [expr {$k % 2 == 0 ? $upper_y : $lower_y}] 2.6
    }
    hwire metal2 [strip_x $device 0] [strip_x $device $fingers] $upper_y 3.0
    hwire metal2 [strip_x $device 1] [strip_x $device [expr {$fingers - 1}]] $lower_y 3.0
    gate_bar $device -1
    # drops from the channel every 8 um or so
    set span [expr {[strip_x $device $fingers] - [strip_x $device 0]}]
    set drops [expr {max(1, int($span / 8.0))}]
    for {set d 0} {$d < $drops} {incr d} {
        set x_drop [expr {[strip_x $device 0] + ($d + 0.5) * $span / $drops}]
        foreach {net y_strap offset} [list $upper $upper_y -0.6 $lower $lower_y 0.6] {
            set xd [expr {$x_drop + $offset}]
            vwire metal3 $xd $y_strap [track $net] 0.4
            via2 $xd $y_strap
            via2 $xd [track $net]
            lappend drop_x $xd
        }
    }
    lappend switches $device
}
set switch_right [expr {$x_next - 0.6}]
lassign [dict get [lindex $switches 0] ring] sw_left sw_bottom
hwire metal1 $sw_left $switch_right $switch_ring_top 0.23
rect nwell [expr {$sw_left - 0.3}] [expr {$sw_bottom - 0.3}] [expr {$switch_right + 0.3}] [expr {$switch_ring_top + 0.3}]
# S0a and S0b are both bit 0
set gate_y_switch [gate_y [lindex $switches 0] -1]
hwire metal1 [strip_x [lindex $switches 0] 1] [strip_x [lindex $switches 1] 63] $gate_y_switch 0.23

# channel tracks span every riser and drop
set channel_left [expr {$x_tap2_riser - 0.3}]
set channel_right [expr {max($x_vref_drop, [tcl::mathfunc::max {*}$drop_x]) + 0.3}]
foreach {net y} $channel {
    hwire metal2 $channel_left $channel_right $y 0.4
}

# TRIM INPUT BUFFERS
# One column pair for each bit: the input inverter on the left, the output inverter on the right,
# PMOS in the upper row and NMOS in the lower. Sources run down to the ring's metal1, which is
# the row's supply rail; outputs leave on metal2, inverse on a metal3 riser between the columns
# and the switch gate on a metal3 riser right of the pair.
set buffer_pitch 10.0
set x_buffers [expr {$x_trim + 2.0}]
set p_rail 7.0
set n_rail 2.0
set gate_tracks {}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend gate_tracks [expr {16.3 - 0.7 * $bit}]
}

proc small_mos {name type params x rail} {
    set cell [device $type $params]
    lassign [ring_of $cell] x1 y1 x2 y2
    return [place_mos $name $type $params $x [expr {$rail - $y1}]]
}

# gate contact above the ring, on metal2
proc gate_riser {device} {
    set x [dict get $device x]
    set y_top [expr {[lindex [dict get $device ring] 3] + 0.55}]
    vwire metal1 $x [gate_y $device 1] $y_top 0.36
    via1 $x $y_top
    return $y_top
}

# left strip down to the ring's metal1
proc source_to_rail {device} {
    set x [strip_x $device 0]
    vwire metal1 $x [lindex [dict get $device ring] 1] [dict get $device y] 0.23
}

set buffer_devices {}
for {set bit 0} {$bit < 6} {incr bit} {
    set x_in [expr {$x_buffers + $bit * $buffer_pitch}]
    set x_out [expr {$x_in + 4.5}]
    set x_inverse [expr {$x_in + 2.6}]
    set x_gate [expr {$x_in + 6.1}]
    set pi [small_mos XPi$bit sky130_fd_pr__pfet_01v8_hvt {w 0.42 l 2 nf 1 topc 1 botc 0 viagb 100} $x_in $p_rail]
    set po [small_mos XPo$bit sky130_fd_pr__pfet_01v8 {w 2 l 0.5 nf 1 topc 1 botc 0 viagb 100} $x_out $p_rail]
    set ni [small_mos XNi$bit sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 nf 1 topc 1 botc 0 viagb 100} $x_in $n_rail]
    set no [small_mos XNo$bit sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 topc 1 botc 0 viagb 100} $x_out $n_rail]
    lappend buffer_devices $pi $po $ni $no
    foreach device [list $pi $po $ni $no] {
        source_to_rail $device
    }
    # trim input: both gates of the first inverter, down to the pin at the bottom edge
    set y_pi [gate_riser $pi]
    set y_ni [gate_riser $ni]
    vwire metal2 $x_in 0.0 $y_pi 0.2
    # inverse: right strips of the first inverter, gates of the second
    set y_po [gate_riser $po]
    set y_no [gate_riser $no]
    foreach device [list $pi $ni] {
        set x [strip_x $device 1]
        via1 $x [dict get $device y]
        hwire metal2 $x $x_inverse [dict get $device y] 0.26
        via2 $x_inverse [dict get $device y]
    }
    foreach y [list $y_po $y_no] {
        hwire metal2 $x_out $x_inverse $y 0.26
        via2 $x_inverse $y
    }
    vwire metal3 $x_inverse [dict get $ni y] $y_po 0.4
    # switch gate: right strips of the second inverter, up to the gate track
    set y_track [lindex $gate_tracks $bit]
    foreach device [list $po $no] {
        set x [strip_x $device 1]
        via1 $x [dict get $device y]
        hwire metal2 $x $x_gate [dict get $device y] 0.26
        via2 $x_gate [dict get $device y]
    }
    vwire metal3 $x_gate [dict get $no y] $y_track 0.4
    via2 $x_gate $y_track
    dict set trim_pins $bit $x_in
    dict set gate_risers $bit $x_gate
}
set buffers_right [expr {$x_buffers + 5 * $buffer_pitch + 6.5}]
hwire metal1 [expr {$x_buffers - 2.0}] $buffers_right $p_rail 0.23
hwire metal1 [expr {$x_buffers - 2.0}] $buffers_right $n_rail 0.23
# one well over the PMOS row
set p_top 0
foreach device $buffer_devices {
    if {[string match *pfet* [dict get $device type]]} {
        set p_top [expr {max($p_top, [lindex [dict get $device ring] 3])}]
    }
}
rect nwell [expr {$x_buffers - 2.3}] [expr {$p_rail - 0.4}] [expr {$buffers_right + 0.3}] [expr {$p_top + 0.4}]

# gate tracks to the switches: bit 0 drives S0a and S0b, then one switch each
set switch_for_bit {0 2 3 4 5 6}
for {set bit 0} {$bit < 6} {incr bit} {
    set device [lindex $switches [lindex $switch_for_bit $bit]]
    set x_switch [dict get $device x]
    if {abs($x_switch - [dict get $gate_risers $bit]) < 1.0} {
        set x_switch [expr {$x_switch + 1.5}]
    }
    set y_track [lindex $gate_tracks $bit]
    hwire metal2 [dict get $gate_risers $bit] $x_switch $y_track 0.4
    vwire metal1 $x_switch $y_track $gate_y_switch 0.4
    via1 $x_switch $y_track
}

# supply risers at the left edge, drawn with the power below
set x_vdd [expr {min($sw_left - 2.5, $x_buffers - 4.5, $x_tap2_riser - 1.5)}]
set x_vss [expr {$x_vdd - 2.0}]

# ERROR AMPLIFIER
# Sizes as the amplifier's schematic has them; a device of nf fingers is drawn as nf fingers.
set pair_type sky130_fd_pr__pfet_01v8_lvt
set pair_l 8
set pair_w 400
set pair_nf 40
set mirror_l 20
set mirror_w 25.5
set mirror_nf 3
set second_l 4
set second_w 24
set second_nf 3
set unit_l 4
set unit_w 2
set tail_units 2
set load_units 17
set rz_w 1.41
set rz_l 300
set rz_strips 3
set cc_side 41

set x_amp [expr {$x_va + 21.5}]
set bus_tail [expr {$x_amp - 1.8}]
set bus_first [expr {$x_amp - 0.9}]
set bus_mirror $x_amp
set bus_inp [expr {$x_amp + 0.9}]
set bus_inn [expr {$x_amp + 1.8}]

# MIRROR LOAD
# The two stacks as a common-centroid quad: N1a N2a over N2b N1b, so each stack lies on a
# diagonal, with a dummy at both ends of each row. Metal2 tracks cross each row and every strip
# takes a via to its own; the middle of each stack crosses between the rows on metal3.
set mirror_finger [expr {double($mirror_w) / $mirror_nf}]
set mirror_params [list w $mirror_finger l $mirror_l nf $mirror_nf topc 1 botc 0 guard 0]
set mirror_dummy_params [list w $mirror_finger l $mirror_l nf 1 topc 1 botc 0 guard 0]
set mirror_pitch [expr {$mirror_l + 0.29}]
set mirror_half [expr {$mirror_nf / 2.0 * $mirror_pitch + 0.3}]
set mirror_row_pitch [expr {$mirror_finger + 2.5}]
set x_stack1 [expr {$x_amp - 2.7}]
set x_stack2 [expr {$x_amp + 2.7}]
set x_mirror_left [expr {$x_amp - 1.5 - $mirror_half}]
set x_mirror_right [expr {$x_amp + 1.5 + $mirror_half}]
set x_mirror_dummies [list [expr {$x_mirror_left - $mirror_half - 1.0 - $mirror_pitch / 2.0}] \
    [expr {$x_mirror_right + $mirror_half + 1.0 + $mirror_pitch / 2.0}]]
set y_mirror [expr {$va_top + 8.0}]
set mirror_rows [list \
    {XN2b {stack2a vss} XN1b {stack1a vss}} {stack2a 2.0 stack1a 0.0 vss -2.0} \
    {XN1a {mirror stack1a} XN2a {first stack2a}} {mirror 3.0 stack1a 1.5 first 0.0 stack2a -1.5 vss -3.0}]
set row 0
set mirror_dummies {}
foreach {devices tracks} $mirror_rows {
    set y [expr {$y_mirror + $row * $mirror_row_pitch}]
    set strips [dict create]
    set placed {}
    foreach {name nets} $devices x [list $x_mirror_left $x_mirror_right] {
        set device [place_mos $name sky130_fd_pr__nfet_01v8 $mirror_params $x $y]
        set yc [dict get $device y]
        for {set k 0} {$k <= $mirror_nf} {incr k} {
            set net [lindex $nets [expr {$k % 2}]]
            strip_via $device $k [expr {$yc + [dict get $tracks $net]}] 0.26
            dict lappend strips $net [strip_x $device $k]
        }
        lappend placed $device
    }
    foreach x $x_mirror_dummies {
        set device [place_mos dummy_mirror_[llength $mirror_dummies] sky130_fd_pr__nfet_01v8 \
            $mirror_dummy_params $x $y]
        lappend mirror_dummies $device
        foreach k {0 1} {
            strip_via $device $k [expr {$yc + [dict get $tracks vss]}] 0.26
            dict lappend strips vss [strip_x $device $k]
        }
    }
    # first and mirror reach their buses in the middle, the stack middles their links
    foreach {net x} [list first $bus_first mirror $bus_mirror stack1a $x_stack1 stack2a $x_stack2] {
        if {[dict exists $strips $net]} {
            dict lappend strips $net $x
            if {$net in {stack1a stack2a}} {
                via2 $x [expr {$yc + [dict get $tracks $net]}]
            }
        }
    }
    dict for {net xs} $strips {
        hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [expr {$yc + [dict get $tracks $net]}] 0.4
    }
    # one gate bar over the row, reaching left over the first strip
    set left [lindex $placed 0]
    set right [lindex $placed 1]
    set y_gate [gate_y $left 1]
    rect metal1 [expr {[strip_x $left 0] - 0.115}] [expr {$y_gate - 0.115}] \
        [expr {[gate_x $right [expr {$mirror_nf - 1}]] + $mirror_l / 2.0 - 0.02}] [expr {$y_gate + 0.115}]
    dict set mirror_row_y $row [list $yc $y_gate [dict get $tracks vss]]
    incr row
}
lassign [dict get $mirror_row_y 0] y_lower gate_lower vss_lower
lassign [dict get $mirror_row_y 1] y_upper gate_upper vss_upper
# stack middles between the rows
vwire metal3 $x_stack1 $y_lower [expr {$y_upper + 1.5}] 0.4
vwire metal3 $x_stack2 [expr {$y_lower + 2.0}] [expr {$y_upper - 1.5}] 0.4
# gates: the upper bar meets the diode's drain strip, the lower bar rises to the same strip
set x_diode [expr {$x_mirror_left - $mirror_nf / 2.0 * $mirror_pitch}]
rect metal1 [expr {$x_diode - 0.115}] [expr {$y_upper + $mirror_finger / 2.0 - 0.25}] [expr {$x_diode + 0.115}] $gate_upper
vwire metal1 $x_diode $gate_lower [expr {$y_upper - $mirror_finger / 2.0 + 0.25}] 0.23
foreach device $mirror_dummies {
    dummy_gate $device
}
set mirror_ring [list [expr {[lindex $x_mirror_dummies 0] - $mirror_pitch / 2.0 - 1.2}] \
    [expr {$y_lower - $mirror_finger / 2.0 - 1.2}] \
    [expr {[lindex $x_mirror_dummies 1] + $mirror_pitch / 2.0 + 1.2}] [expr {$gate_upper + 1.2}]]
substrate_ring {*}$mirror_ring
lassign $mirror_ring ring_left ring_bottom ring_right ring_top
foreach x_ring [list $ring_left $ring_right] {
    ring_tap $x_ring [expr {$ring_bottom + 0.5}] $x_ring [expr {$ring_top - 0.5}]
}
foreach y [list [expr {$y_lower + $vss_lower}] [expr {$y_upper + $vss_upper}]] {
    hwire metal2 $ring_left $ring_right $y 0.4
    via1 $ring_left $y
    via1 $ring_right $y
}
set mirror_top $ring_top

# INPUT PAIR
# A common-centroid quad: each device in two halves on the diagonals, each half two blocks of
# fingers, with a dummy at both ends of every row. The well is the output, so the pair sits in a
# ring of its own inside a substrate ring.
set block_fingers [expr {$pair_nf / 4}]
set finger_w [expr {double($pair_w) / $pair_nf}]
set block_params [list w $finger_w l $pair_l nf $block_fingers topc 1 botc 0 guard 0]
set dummy_params [list w $finger_w l $pair_l nf 1 topc 1 botc 0 guard 0]
set block_half [expr {$block_fingers / 2.0 * ($pair_l + 0.29) + 0.3}]
set row_pitch [expr {$finger_w + 4.0}]
set y_pair [expr {$mirror_top + 4.5 + $finger_w / 2.0}]
set x_left [expr {$x_amp - 3.0 - $block_half}]
set x_right [expr {$x_amp + 3.0 + $block_half}]
set x_dummy_left [expr {$x_left - $block_half - 1.0 - ($pair_l + 0.29) / 2.0}]
set x_dummy_right [expr {$x_right + $block_half + 1.0 + ($pair_l + 0.29) / 2.0}]
set pair_rows {0 {XP2 XP1} 1 {XP2 XP1} 2 {XP1 XP2} 3 {XP1 XP2}}
set block_count 0
foreach {row devices} $pair_rows {
    set y [expr {$y_pair + $row * $row_pitch}]
    foreach name $devices x [list $x_left $x_right] side {left right} {
        set device [place_mos ${name}_$block_count $pair_type $block_params $x $y]
        incr block_count
        set yc [dict get $device y]
        set fingers $block_fingers
        set tail_y [expr {$yc + $finger_w / 2.0 - 1.5}]
        if {$name eq "XP1"} {
            set drain_y [expr {$yc}]
            set drain_bus $bus_first
            set gate_strap [expr {$yc + $finger_w / 2.0 + 1.4}]
            set gate_bus $bus_inp
        } else {
            set drain_y [expr {$yc - $finger_w / 2.0 + 1.5}]
            set drain_bus $bus_mirror
            set gate_strap [expr {$yc + $finger_w / 2.0 + 2.2}]
            set gate_bus $bus_inn
        }
        for {set k 0} {$k <= $fingers} {incr k} {
            strip_via $device $k [expr {$k % 2 == 0 ? $tail_y : $drain_y}] 1.8
        }
        set outer [expr {$side eq "left" ? [strip_x $device 0] : [strip_x $device $fingers]}]
        hwire metal2 $outer $bus_tail $tail_y 2.0
        hwire metal2 [strip_x $device 1] [strip_x $device [expr {$fingers - 1}]] $drain_y 2.0
        hwire metal2 $x $drain_bus $drain_y 0.4
        via2 $bus_tail $tail_y 0.28 1.6
        via2 $drain_bus $drain_y
        gate_bar $device 1
        for {set k 0} {$k < $fingers} {incr k} {
            vwire metal1 [gate_x $device $k] [gate_y $device 1] $gate_strap 0.36
            via1 [gate_x $device $k] $gate_strap
        }
        set last [gate_x $device [expr {$fingers - 1}]]
        hwire metal2 [expr {min([gate_x $device 0], $gate_bus)}] [expr {max($last, $gate_bus)}] $gate_strap 0.4
        via2 $gate_bus $gate_strap
    }
    set y_row_top [expr {$y + $finger_w / 2.0 + 2.6}]
}
set pair_active_bottom [expr {$y_pair - 0.2 - $finger_w / 2.0}]
set pair_dummies {}
foreach row {0 1 2 3} {
    set y [expr {$y_pair + $row * $row_pitch}]
    foreach x [list $x_dummy_left $x_dummy_right] side {left right} {
        set device [place_mos dummy_pair_[llength $pair_dummies] $pair_type $dummy_params $x $y]
        lappend pair_dummies $device
        dummy_gate $device
    }
}
# guard ring of the well, on the output; the dummies tie to it
set well_ring [list [expr {$x_dummy_left - ($pair_l + 0.29) / 2.0 - 1.2}] [expr {$pair_active_bottom - 1.2}] \
    [expr {$x_dummy_right + ($pair_l + 0.29) / 2.0 + 1.2}] [expr {$y_row_top + 0.8}]]
lassign $well_ring well_left well_bottom well_right well_top
box values [snapped $well_left]um [snapped $well_bottom]um [snapped $well_right]um [snapped $well_top]um
sky130::nwell_draw
ring_tap $well_left [expr {$well_bottom + 0.5}] $well_left [expr {$well_top - 0.5}]
ring_tap $well_right [expr {$well_bottom + 0.5}] $well_right [expr {$well_top - 0.5}]
foreach device $pair_dummies {
    set yc [dict get $device y]
    if {[dict get $device x] < $x_amp} {
        rect metal1 $well_left [expr {$yc - 0.5}] [strip_x $device 1] [expr {$yc + 0.5}]
    } else {
        rect metal1 [strip_x $device 0] [expr {$yc - 0.5}] $well_right [expr {$yc + 0.5}]
    }
}
# taps between the rows keep every finger within reach of the well contact
for {set row 0} {$row < 3} {incr row} {
    well_tap_strip $well_left $well_right [expr {$y_pair - 0.18 + $row * $row_pitch + $finger_w / 2.0 + 3.3}]
}
# substrate guard ring round the well ring
set pair_ring [list [expr {$well_left - 2.0}] [expr {$well_bottom - 2.0}] [expr {$well_right + 2.0}] \
    [expr {$well_top + 2.0}]]
substrate_ring {*}$pair_ring
lassign $pair_ring pair_ring_left pair_ring_bottom pair_ring_right pair_ring_top
# metal1 on the left, bottom and right sides; the bottom meets the mirror ring's sides below
ring_tap $pair_ring_left $pair_ring_bottom $pair_ring_left $pair_ring_top
ring_tap $pair_ring_left $pair_ring_bottom $pair_ring_right $pair_ring_bottom
ring_tap $pair_ring_right $pair_ring_bottom $pair_ring_right $pair_ring_top
lassign $mirror_ring ring_left ring_bottom ring_right ring_top
foreach x_ring [list $ring_left $ring_right] {
    vwire metal1 $x_ring [expr {$ring_top - 0.5}] $pair_ring_bottom 0.26
}

# buses through the pair: down to the upper mirror row for the drains, and further for the inputs
set first_exit [expr {$y_row_top + 0.4}]
foreach x [list $bus_first $bus_mirror] net {first mirror} top [list $first_exit $y_row_top] {
    set y [expr {$y_upper + [dict get [lindex $mirror_rows 3] $net]}]
    vwire metal3 $x $y $top 0.4
    via2 $x $y
}
vwire metal3 $bus_inp [expr {$va_top - 0.2}] $y_row_top 0.4
vwire metal3 $bus_inn $r2_top $y_row_top 0.4
# va from Q1 and vb from the branch resistors
set y [expr {$va_top - 0.2}]
via2 $x_va $y
hwire metal2 $x_va $bus_inp $y 0.4
via2 $bus_inp $y
# vb is sensed on R2's top pad, off the path of R2's current from R1b, over R1's bodies on metal2
set x [branch_x 14]
via1 $x $r2_top 0.8 1.4
hwire metal2 [expr {$x - 0.5}] [expr {$bus_inn + 0.5}] $r2_top 1.0
via2 $bus_inn $r2_top 0.28 0.8

# BIAS UNITS
# Tail and load share one row of fingers: the first drain strip is the tail's two units, the
# rest are the load's thirteen; sources run down to the ring's metal1, which is vdd.
set units [expr {$tail_units + $load_units}]
set unit_params [list w $unit_w l $unit_l nf $units topc 1 botc 0 viagb 100]
set unit_cell [device sky130_fd_pr__pfet_01v8 $unit_params]
lassign [ring_of $unit_cell] x1 y1 x2 y2
set unit_pitch [expr {$unit_l + 0.29}]
set x_units [expr {$bus_tail - 1.0 - (1 - $units / 2.0) * $unit_pitch}]
set y_units [expr {$pair_ring_top + 2.5 - $y1}]
set bias_units [place_mos XT1 sky130_fd_pr__pfet_01v8 $unit_params $x_units $y_units]
set yc [dict get $bias_units y]
for {set k 0} {$k <= $units} {incr k 2} {
    vwire metal1 [strip_x $bias_units $k] [lindex [dict get $bias_units ring] 1] $yc 0.23
}
set tail_y [expr {$yc + 0.45}]
set out_y [expr {$yc - 0.45}]
strip_via $bias_units 1 $tail_y 0.26
hwire metal2 [strip_x $bias_units 1] $bus_tail $tail_y 0.4
via2 $bus_tail $tail_y
vwire metal3 $bus_tail $y_pair $tail_y 0.4
for {set k 3} {$k <= $units} {incr k 2} {
    strip_via $bias_units $k $out_y 0.26
}
set x_out_riser [expr {$pair_ring_right + 3.0}]
hwire metal2 [strip_x $bias_units 3] $x_out_riser $out_y 0.4
gate_bar $bias_units 1
lassign [dict get $bias_units ring] units_left units_bottom units_right units_top
set bias_y [gate_y $bias_units 1]
set x_bias_pin [expr {$x_vdd - 3.5}]
hwire metal1 $x_bias_pin [gate_x $bias_units 0] $bias_y 0.23

# SECOND STAGE
# N3 beside the bias units, gate contacts below so the gate meets first on its way to Rz.
set second_params [list w [expr {double($second_w) / $second_nf}] l $second_l nf $second_nf \
    topc 0 botc 1 viagt 100]
set second_cell [device sky130_fd_pr__nfet_01v8 $second_params]
lassign [ring_of $second_cell] x1 y1 x2 y2
set second [place_mos XN3 sky130_fd_pr__nfet_01v8 $second_params [expr {$units_right + 2.0 - $x1}] \
    [expr {$pair_ring_top + 2.5 - $y1}]]
lassign [dict get $second ring] second_left second_bottom second_right second_top
set yc [dict get $second y]
for {set k 0} {$k <= $second_nf} {incr k} {
    if {$k % 2 == 0} {
        vwire metal1 [strip_x $second $k] $yc $second_top 0.23
    } else {
        strip_via $second $k $yc 2.0
    }
}
hwire metal2 [strip_x $second 1] $x_out_riser $yc 2.0
gate_bar $second -1
set x_gate [gate_x $second 0]
vwire metal1 $x_gate $first_exit [gate_y $second -1] 0.4
via1 $x_gate $first_exit

# COMPENSATION
# Rz stands at the right edge in strips in series, first at the top of the first strip. Cc is
# four plates of the kit's largest size in parallel, right of the divider, with its top plate
# led to the foot of Rz.
set rz_strip [expr {double($rz_l) / $rz_strips}]
set x_rz [expr {$x_out_riser + 3.5}]
set rz_bottom [expr {$first_exit - $rz_strip - 3.0775}]
set rz_foot [expr {$rz_bottom + 1.0825}]
for {set j 0} {$j < $rz_strips} {incr j} {
    resistor XRz_[expr {$j + 1}] $rz_w $rz_strip [expr {$x_rz + $j * $pitch_wide}] $rz_bottom
}
for {set j 0} {$j < $rz_strips - 1} {incr j} {
    set x [expr {$x_rz + $j * $pitch_wide}]
    pad_bar $x [expr {$x + $pitch_wide}] [expr {$j % 2 == 0 ? $rz_foot : $first_exit}] $rz_w
}
set x_zero [expr {$x_rz + ($rz_strips - 1) * $pitch_wide}]
set zero_y [expr {$rz_strips % 2 == 1 ? $rz_foot : $first_exit}]
via1 $x_rz $first_exit
hwire metal2 $bus_first $x_rz $first_exit 0.4
via2 $bus_first $first_exit

set cc_plate [expr {$cc_side / 2.0}]
set cc_cell [device sky130_fd_pr__cap_mim_m3_1 [list w $cc_plate l $cc_plate nx 2 ny 2]]
set cc_edge [expr {$cc_plate + 1.6}]
set x_cc [expr {$x_vref_drop + 1.8 + $cc_plate + 2.46}]
set y_cc [expr {$zero_y - $cc_edge - 0.9}]
place $cc_cell XCc $x_cc $y_cc
# the array's terminal stubs on metal4 reach both edges: top plates at the column centres,
# bottom plates at the right of each column; top plates (zero) above, bottom plates (out) below
set top_stubs [list [expr {$x_cc - $cc_plate / 2.0 - 2.26}] [expr {$x_cc + $cc_plate / 2.0 + 0.8}]]
set bottom_stubs [list [expr {$x_cc - 0.86}] [expr {$x_cc + $cc_plate + 2.2}]]
set out_cap_y [expr {$y_cc - $cc_edge - 0.9}]
foreach x $top_stubs {
    vwire metal4 $x [expr {$y_cc + $cc_edge - 0.2}] $zero_y 0.52
}
foreach x $bottom_stubs {
    vwire metal4 $x $out_cap_y [expr {$y_cc - $cc_edge + 0.2}] 0.52
}
hwire metal4 [lindex $top_stubs 0] $x_zero $zero_y 0.6
hwire metal4 [lindex $bottom_stubs 0] $x_out_riser $out_cap_y 0.6
via3 $x_out_riser $out_cap_y
via3 $x_zero $zero_y
via2 $x_zero $zero_y
rect metal3 [expr {$x_zero - 0.3}] [expr {$zero_y - 0.3}] [expr {$x_zero + 0.3}] [expr {$zero_y + 0.3}]
via1 $x_zero $zero_y

# OUTPUT
# One metal3 riser at the right takes the load units, N3, the pair's well and Cc to the pin.
vwire metal3 $x_out_riser $out_cap_y [expr {max($out_y, [dict get $second y])}] 0.4
via2 $x_out_riser $out_y
via2 $x_out_riser [dict get $second y]
set y [expr {($well_bottom + $well_top) / 2.0}]
via1 $well_right $y
hwire metal2 $well_right $x_out_riser $y 0.4
via2 $x_out_riser $y

# vtap leaves to the right edge on metal2
set vtap_y [expr {$y_strips - 2.8}]
via1 $vtap_x $vtap_y

# POWER
# vdd and vss rise on metal3 at the left edge and meet every rail and ring on the way.
proc rail_to {x_riser y x_rail} {
    hwire metal1 $x_riser $x_rail $y 0.4
    stack13 $x_riser $y
}
rail_to $x_vdd $switch_ring_top $sw_left
rail_to $x_vdd $p_rail [expr {$x_buffers - 2.0}]
rail_to $x_vss $n_rail [expr {$x_buffers - 2.0}]
# the trim ring's left side, over metal2
lassign $trim_ring trim_ring_left
set y [expr {$y_strips + 3.0}]
via2 $x_vss $y
hwire metal2 $x_vss $trim_ring_left $y 0.4
via1 $trim_ring_left $y
rail_to $x_vdd [lindex [dict get $bias_units ring] 1] [expr {[lindex [dict get $bias_units ring] 0] + 1.0}]
rail_to $x_vss $second_top $second_right
lassign $mirror_ring ring_left ring_bottom
rail_to $x_vss [expr {$ring_bottom + 2.0}] $ring_left
rail_to $x_vss [expr {$pair_ring_bottom + 3.0}] $pair_ring_left
# the resistor and PNP rings over metal2
lassign $pnp_ring pnp_left pnp_bottom
set y [expr {$pnp_bottom + 8.0}]
via2 $x_vss $y
hwire metal2 $x_vss $pnp_left $y 0.4
via1 $pnp_left $y
set y [expr {$y_strips + 60.0}]
via2 $x_vss $y
lassign $trim_ring trim_ring_left - trim_ring_right
lassign $branch_ring branch_left - branch_right
lassign $divider_ring divider_left
hwire metal2 $x_vss $divider_left $y 0.4
foreach x [list $trim_ring_left $trim_ring_right $branch_left $branch_right $divider_left] {
    via1 $x $y
}
set y_top [expr {max($bias_y, $second_top) + 1.5}]
vwire metal3 $x_vdd $p_rail $y_top 0.8
vwire metal3 $x_vss $n_rail $y_top 0.8

# PINS
# A patch of metal under each label, in this cell
proc pin {net layer x y} {
    rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    cut_box $x $y 0.2 0.2
    label $net center $layer
    port make
}
pin vdd metal3 $x_vdd [expr {$y_top - 0.5}]
pin vss metal3 $x_vss [expr {$y_top - 0.5}]
pin vref metal2 [expr {$channel_left + 0.3}] [track vref]
for {set bit 0} {$bit < 6} {incr bit} {
    pin "trim\[$bit\]" metal2 [dict get $trim_pins $bit] 0.3
}
set x_right_edge [expr {$x_zero + 2.5}]
hwire metal2 $vtap_x $x_right_edge $vtap_y 0.4
pin vtap metal2 [expr {$x_right_edge - 0.3}] $vtap_y
pin va metal3 $x_va [expr {$va_top - 1.5}]
# vb's input bus goes on up to the top edge
vwire metal3 $bus_inn $y_row_top $y_top 0.4
pin vb metal3 $bus_inn [expr {$y_top - 0.3}]
pin amp_out metal3 $x_out_riser [expr {$out_cap_y + 2.0}]
pin bias_amp metal1 [expr {$x_bias_pin + 0.3}] $bias_y

gds write tupref_core.gds
quit -noprompt
