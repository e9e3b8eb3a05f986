# input_mirrors layout

puts "input_mirrors: placing devices"
drc off
load input_mirrors

# Paint one rectangle, in um
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Add metal1 0.03 beyond the via on two sides, as the via rules ask
proc via1 {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Stack vias from metal1 (or metal2) up to metal4
proc stack {x y {from m1}} {
    if {$from eq "m1"} { via1 $x $y }
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    via2 $x $y
    via3 $x $y
}

# Draw a vertical metal2 run from y0 to y1 with the via named at each end
proc riser {x y0 via0 y1 via1} {
    rect m2 [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.24}] [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.24}]
    foreach y [list $y0 $y1] via [list $via0 $via1] {
        if {$via ne ""} { $via $x $y }
    }
}

# Draw a tap with its contacts inset 0.12 and metal1 over them
proc tap {diffusion contact x0 y0 x1 y1} {
    rect $diffusion $x0 $y0 $x1 $y1
    set cx0 [expr {$x0 + 0.12}]
    set cy0 [expr {$y0 + 0.12}]
    set cx1 [expr {$x1 - 0.12}]
    set cy1 [expr {$y1 - 0.12}]
    rect $contact $cx0 $cy0 $cx1 $cy1
    rect li [expr {$cx0 - 0.08}] [expr {$cy0 - 0.08}] [expr {$cx1 + 0.08}] [expr {$cy1 + 0.08}]
    rect mcon $cx0 $cy0 $cx1 $cy1
    rect m1 [expr {$cx0 - 0.08}] [expr {$cy0 - 0.08}] [expr {$cx1 + 0.08}] [expr {$cy1 + 0.08}]
}

# Place a device by the centre of its diffusion. The generator centres the
# cell on its poly, so the diffusion sits off the origin by the gate contact.
proc place {cell x y} {
    global offset
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um [expr {$y - [dict get $offset $cell]}]um
}

proc label_net {name layer x y} {
    box values [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    label $name c $layer
}

proc pin {name index layer x y} {
    label_net $name $layer $x $y
    port make $index
}

# Generate the devices
# The nfet and pfet bottoms are source-sharing pairs, so every finger has its
# drain on an outer diffusion edge. Each bottom row has its gates contacted
# on the side that faces its cascodes.
set offset {}
proc device {type dy args} {
    global offset
    set cell [magic::gencell_makecell sky130::$type {*}$args guard 0]
    dict set offset $cell $dy
    return $cell
}
set bottom_pair [device sky130_fd_pr__nfet_01v8 -0.155 w 2.4 l 1.6 nf 2 topc 1 botc 0]
set bottom_dummy [device sky130_fd_pr__nfet_01v8 -0.155 w 2.4 l 1.6 nf 1 topc 1 botc 0]
set cascode [device sky130_fd_pr__nfet_01v8_lvt 0.155 w 3 l 0.5 nf 1 topc 0 botc 1]
set return_pair [device sky130_fd_pr__pfet_01v8_lvt 0.18 w 7 l 2 nf 2 topc 0 botc 1]
set return_single [device sky130_fd_pr__pfet_01v8_lvt 0.18 w 7 l 2 nf 1 topc 0 botc 1]
set return_cascode [device sky130_fd_pr__pfet_01v8_lvt 0.18 w 12 l 1 nf 2 topc 0 botc 1]
set shift_device [device sky130_fd_pr__pfet_01v8_lvt 0.18 w 4.5 l 1 nf 2 topc 0 botc 1]
set servo_pfet [device sky130_fd_pr__pfet_01v8_lvt -0.18 w 4 l 2 nf 1 topc 1 botc 0]
set bias_pfet [device sky130_fd_pr__pfet_01v8_lvt -0.18 w 1.75 l 2 nf 1 topc 1 botc 0]
set sink [device sky130_fd_pr__nfet_01v8 -0.155 w 8 l 4 nf 2 topc 1 botc 0]
set sink_diode [device sky130_fd_pr__nfet_01v8 -0.155 w 8 l 4 nf 4 topc 1 botc 0]
set servo_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 12.5 l 8 guard 0]
dict set offset $servo_cap 0

# Rows, by the centre of their diffusion
set row_bottom 0.0
set row_cascode 5.5
set row_pcascode 20.7
set row_pbottom 31.2

# Tracks on metal3 between the nfet and pfet cascodes
# The A and B nets sit mirrored, ra and rb outside and a and b inside, all
# four of one length and 1.1 um apart to keep their coupling low.
set track {ra 8.0 a 9.6 b 11.2 rb 12.8}
set track_left -33.6
set track_right 33.6

# Place the input groups
# Each input's three bottoms (its diode and the copies into the A and B
# paths) share one gate and sit as pairs A B, D D, B A about the group
# centre, so the three centroids coincide. Every pair shares its vss source
# and ends on two drains, and a dummy stands at both ends of every group at
# the pair spacing. Each cascode finger sits over its bottom finger.
# Every group lists its input, then the s net and drain net of the A copy,
# the B copy and the diode.
set groups {
    -27.165 {xp 3 s1 ra s3 rb sxp xp}
    -9.055  {yp 5 s2 ra s8 b syp yp}
    9.055   {yn 6 s6 a s4 rb syn yn}
    27.165  {xn 4 s5 a s7 b sxn xn}
}
set strap_y {A 2.2 B 3.0 D 3.8}

foreach {g nets} $groups {
    lassign $nets input index sa da sb db sd dd
    set drain_net [list A $da B $db D $dd]

    # Place the three pairs, each listing its left and right fingers
    foreach {dx left right} {-5 A B 0 D D 5 B A} {
        set x [expr {$g + $dx}]
        place $bottom_pair $x $row_bottom

        # Take the vss source down to the tap row
        rect m1 [expr {$x - 0.115}] -2.3 [expr {$x + 0.115}] -1.0

        foreach side {-1 1} role [list $left $right] {
            set column [expr {$x + $side * 1.89}]
            set drain [expr {$x + $side * 1.1}]
            place $cascode [expr {$x + $side * 1.495}] $row_cascode

            # Join the bottom drain to the cascode source and its strap
            riser $column 0.6 via1 [expr {$row_cascode - 0.9}] via1
            via2 $column [dict get $strap_y $role]

            # Take the cascode drain to its track, or down to the gates
            if {$role eq "D"} {
                riser $drain 1.475 via1 [expr {$row_cascode - 1.2}] via1
            } else {
                set net [dict get $drain_net $role]
                riser $drain [expr {$row_cascode + 1.1}] via1 [dict get $track $net] via2
            }
        }
    }

    # Strap the group's gates, and the s nets of each copy and the diode
    rect m1 [expr {$g - 6.725}] 1.36 [expr {$g + 6.725}] 1.59
    foreach {role half} {A 6.89 B 3.11 D 1.89} {
        set y [dict get $strap_y $role]
        rect m3 [expr {$g - $half - 0.3}] [expr {$y - 0.25}] [expr {$g + $half + 0.3}] [expr {$y + 0.25}]
    }
    foreach {role net} [list A $sa B $sb] {
        if {$net in {s5 s6 s7 s8}} {
            label_net $net m3 $g [dict get $strap_y $role]
        }
    }

    # Bring the input down to the cell edge
    riser [expr {$g - 2.5}] 1.475 via1 -3.0 ""
    pin $input $index m2 [expr {$g - 2.5}] -3.0
}

# Place a dummy at both ends of every group, every terminal on vss
foreach x {-36.22 -18.11 0 18.11 36.22} {
    place $bottom_dummy $x $row_bottom
    foreach side {-1 1} {
        set column [expr {$x + $side * 0.945}]
        rect m1 [expr {$column - 0.115}] -2.3 [expr {$column + 0.115}] -1.0
    }
    rect m1 [expr {$x - 1.06}] 0.8 [expr {$x - 0.6}] 1.59
}

# Draw the vss tap row and strap the cascode gates (vcs)
tap psd psc -37.5 -2.61 37.5 -2.2
rect m1 -35.0 [expr {$row_cascode - 1.89}] 35.0 [expr {$row_cascode - 1.66}]

puts "input_mirrors: placing the returns"

# Place the return bottoms: A B B A A B B A
# Each pair holds one return's diode and output finger on a shared vdd
# source, diode first in the left half and output first in the right half,
# so the diode and output of both returns share one centroid. A dummy
# stands at each row end.
set shift 1.8
set pnets {
    A {diode ra output a pdiode pra poutput poa}
    B {diode rb output b pdiode prb poutput pob}
}
set pstrap {}
foreach net {pra poa prb pob} dy {6.7 7.5 8.3 9.1} {
    dict set pstrap $net [expr {$row_pcascode + $dy}]
}
set ptop [expr {$row_pbottom + 4.1}]

# Lines on metal3 under the return cascodes, one for each gate net
set gate_line {vcp 13.6 ga 14.4 gb 15.2}
set gate_y [expr {$row_pcascode - 6.32}]

foreach k {0 1 2 3 4 5 6 7} side {A B B A A B B A} {
    set x [expr {($k - 3.5) * 7.2 + $shift}]
    set nets [dict get $pnets $side]
    place $return_pair $x $row_pbottom
    rect m1 [expr {$x - 0.115}] [expr {$row_pbottom + 3.3}] [expr {$x + 0.115}] [expr {$ptop + 0.2}]
    rect m1 [expr {$x - 2.125}] [expr {$row_pbottom - 3.935}] [expr {$x + 2.125}] [expr {$row_pbottom - 3.705}]
    set order {diode output}
    if {$k >= 4} { set order {output diode} }
    foreach half {-1 1} role $order {
        set column [expr {$x + $half * 2.29}]
        set xc [expr {$x + $half * 1.8}]
        set p [dict get $nets p$role]
        place $return_cascode $xc $row_pcascode

        # Join the bottom drain and the cascode sources on the p strap
        set ys [dict get $pstrap $p]
        riser $column [expr {$row_pbottom - 3.0}] via1 $ys via2
        foreach dx {-1.29 1.29} {
            riser [expr {$xc + $dx}] [expr {$row_pcascode + 5.5}] via1 $ys via2
        }

        # Take the cascode drain to its track, through the gates on the diode side
        set drain [dict get $nets $role]
        if {$role eq "diode"} {
            riser $xc [dict get $track $drain] via2 [expr {$row_pbottom - 3.82}] via1
        } else {
            riser $xc [dict get $track $drain] via2 [expr {$row_pcascode - 5.0}] ""
        }
        via1 $xc [expr {$row_pcascode - 5.0}]

        # Give each cascode its own gate piece, on vcp for the diode side and
        # on its servo's line for the output side, stubbed clear of the drain
        rect m1 [expr {$xc - 1.4}] [expr {$gate_y - 0.115}] [expr {$xc + 1.4}] [expr {$gate_y + 0.115}]
        set gate vcp
        if {$role eq "output"} { set gate g[string tolower $side] }
        set y [dict get $gate_line $gate]
        if {$gate eq "ga"} {
            via1 [expr {$xc - 0.8}] $gate_y
            rect m2 [expr {$xc - 1.55}] [expr {$gate_y - 0.24}] [expr {$xc - 0.65}] [expr {$gate_y + 0.24}]
            via2 [expr {$xc - 1.4}] $y
        } else {
            riser [expr {$xc - 0.8}] $gate_y via1 $y via2
        }
    }
}

# Strap the p nets
foreach {net y} $pstrap {
    rect m3 [expr {-28.29 + $shift - 0.3}] [expr {$y - 0.25}] 56.0 [expr {$y + 0.25}]
    label_net $net m3 [expr {$shift + 0.9}] $y
}

# Place the row end dummies, every terminal on vdd
set x0 [expr {-3.5 * 7.2 + $shift}]
set x7 [expr {3.5 * 7.2 + $shift}]
foreach x [list [expr {$x0 - 6.055}] [expr {$x7 + 6.055}]] {
    place $return_single $x $row_pbottom
    foreach side {-1 1} {
        set column [expr {$x + $side * 1.145}]
        rect m1 [expr {$column - 0.115}] [expr {$row_pbottom + 3.3}] [expr {$column + 0.115}] [expr {$ptop + 0.2}]
    }
    rect m1 [expr {$x - 1.26}] [expr {$row_pbottom - 3.935}] [expr {$x - 0.8}] [expr {$row_pbottom - 3.2}]
}

puts "input_mirrors: placing the cascode gate replica"

# Place the replica: XMPB over XMPC, and XMPS in a well of its own
# XMPC sits under XMPB with its right source on XMPB's drain column (pcp),
# and its drain (rcp) rises to XMPB's gate as the diode side does.
set xb [expr {$x0 - 10.965}]
set xc [expr {$xb - 0.145}]
set xs [expr {$xc - 4.765}]
place $return_single $xb $row_pbottom
place $return_cascode $xc $row_pcascode
place $shift_device $xs [expr {$row_pcascode - 3.75}]
set column [expr {$xb - 1.145}]
rect m1 [expr {$column - 0.115}] [expr {$row_pbottom + 3.3}] [expr {$column + 0.115}] [expr {$ptop + 0.2}]
rect m1 [expr {$xb - 0.98}] [expr {$row_pbottom - 3.935}] [expr {$xb + 0.98}] [expr {$row_pbottom - 3.705}]

# Join pcp: XMPB drain to both XMPC sources
riser [expr {$xb + 1.145}] [expr {$row_pcascode + 5.5}] via1 [expr {$row_pbottom - 3.0}] via1
set yp [dict get $pstrap pra]
riser [expr {$xc - 1.29}] [expr {$row_pcascode + 5.5}] via1 $yp via2
via2 [expr {$xc + 1.29}] $yp
rect m3 [expr {$xc - 1.59}] [expr {$yp - 0.25}] [expr {$xc + 1.59}] [expr {$yp + 0.25}]

# Join rcp: XMPC drain, XMPB gate, XMPS sources and its well tap
set yr [expr {$row_pcascode - 1.0}]
riser $xc $yr via1 [expr {$row_pbottom - 3.82}] via1
tap nsd nsc [expr {$xs - 2.2}] [expr {$row_pcascode - 5.8}] [expr {$xs - 1.79}] [expr {$row_pcascode - 0.2}]
foreach x [list [expr {$xs - 1.995}] [expr {$xs - 1.29}] [expr {$xs + 1.29}]] { via1 $x $yr }
rect m2 [expr {$xs - 2.3}] [expr {$yr - 0.15}] [expr {$xc + 0.15}] [expr {$yr + 0.15}]

# Close XMPS's diode onto the vcp strap
rect m1 [expr {$xs - 0.3}] [expr {$row_pcascode - 6.435}] [expr {$xs + 0.3}] [expr {$row_pcascode - 5.8}]

# Strap the replica's cascode gates (vcp) and reach the vcp line
rect m1 [expr {$xs - 1.2}] [expr {$gate_y - 0.115}] [expr {$xc + 1.4}] [expr {$gate_y + 0.115}]
riser [expr {$xc - 0.8}] $gate_y via1 [dict get $gate_line vcp] via2

# Join XMPS's sources to the rcp run, now that its fingers are shorter
foreach x [list [expr {$xs - 1.29}] [expr {$xs + 1.29}]] {
    rect m1 [expr {$x - 0.115}] [expr {$yr - 0.9}] [expr {$x + 0.115}] $yr
}

# Draw the n-wells and the vdd tap row
rect nwell [expr {$xc - 1.8}] [expr {$row_pcascode - 7.35}] [expr {$x7 + 8.5}] [expr {$ptop + 0.6}]
rect nwell [expr {$xs - 2.5}] [expr {$row_pcascode - 6.5}] [expr {$xs + 1.615}] [expr {$row_pcascode + 0.5}]
tap nsd nsc [expr {$xb - 1.3}] $ptop [expr {$x7 + 8.3}] [expr {$ptop + 0.41}]

# Tap the well under the cascodes too, within the latch-up distance
set plow [expr {$row_pcascode - 7.15}]
tap nsd nsc [expr {$xc - 1.4}] $plow [expr {$x7 + 8.3}] [expr {$plow + 0.41}]
rect m1 [expr {$x7 + 7.8}] $plow [expr {$x7 + 8.26}] [expr {$ptop + 0.41}]

puts "input_mirrors: placing the return servos"

# Place the servos in a column right of the returns
# Servo A stands on the left half and servo B mirrors it on the right, with
# the sink bias diode XMBN under both and nb rising between them. Each servo
# pfet sits in an n-well of its own, tapped and tied to its source.
set xm 47.0
set row_bias 2.2
set row_sink 12.0
set row_diode 21.8
set row_servo 33.0
place $sink_diode $xm $row_bias
place $sink [expr {$xm - 4.8}] $row_sink
place $sink [expr {$xm + 4.8}] $row_sink
place $sink [expr {$xm - 4.8}] $row_diode
place $sink [expr {$xm + 4.8}] $row_diode

# Tap the column's substrate under each row and tie the taps to vss
foreach y {-2.61 7.0 16.8} {
    tap psd psc 37.0 $y 56.9 [expr {$y + 0.41}]
}
rect m1 56.585 -2.6 56.815 17.2

# Strap the gates of every finger
rect m1 [expr {$xm - 8.695}] [expr {$row_bias + 4.16}] [expr {$xm + 8.695}] [expr {$row_bias + 4.39}]
foreach row [list $row_sink $row_diode] {
    rect m1 [expr {$xm - 8.9}] [expr {$row + 4.16}] [expr {$xm + 8.9}] [expr {$row + 4.39}]
}

# Close XMBN's diode and take its sources down
foreach dx {-8.58 0 8.58} {
    set x [expr {$xm + $dx}]
    rect m1 [expr {$x - 0.115}] [expr {$row_bias + 3.5}] [expr {$x + 0.115}] [expr {$row_bias + 4.39}]
}
foreach dx {-4.29 4.29} {
    set x [expr {$xm + $dx}]
    rect m1 [expr {$x - 0.115}] -2.3 [expr {$x + 0.115}] [expr {$row_bias - 3.5}]
}

# Take the sink sources down to their taps and strap each sink's drains
# The ga and gb straps sit under their lines and the gna and gnb straps
# meet the diode pfets' drains.
foreach {row strap_a strap_b tap_y} [list $row_sink 14.4 15.2 7.2 $row_diode 21.8 21.8 17.0] {
    foreach half {-1 1} y [list $strap_a $strap_b] {
        set x [expr {$xm + $half * 4.8}]
        rect m1 [expr {$x - 0.115}] $tap_y [expr {$x + 0.115}] [expr {$row - 3.5}]
        foreach dx {-4.29 4.29} { via1 [expr {$x + $dx}] $y }
        rect m2 [expr {$x - 4.48}] [expr {$y - 0.215}] [expr {$x + 4.48}] [expr {$y + 0.215}]
    }
}
via2 [expr {$xm - 4.8}] 14.4
via2 [expr {$xm + 4.8}] 15.2

# Take nb from the XMBN diode up to the sink gates
riser $xm [expr {$row_bias + 4.275}] via1 [expr {$row_diode + 4.275}] via1
via1 $xm [expr {$row_sink + 4.275}]

# Place the servo pfets, diodes inside and sources outside
# Each entry gives the x, the side of its source and tap, its source strap
# and its drain net.
set servos [list \
    [expr {$xm - 7.5}] -1 pra ga \
    [expr {$xm - 2.5}] -1 poa gna \
    [expr {$xm + 2.5}] 1 pob gnb \
    [expr {$xm + 7.5}] 1 prb gb]
foreach {x side source drain} $servos {
    place $servo_pfet $x $row_servo
    set xs_col [expr {$x + $side * 1.145}]
    set xd_col [expr {$x - $side * 1.145}]

    # Tap the well beside the source and tie them
    set t0 [expr {$x + $side * 1.6}]
    set t1 [expr {$x + $side * 2.01}]
    tap nsd nsc [expr {min($t0, $t1)}] [expr {$row_servo - 1.8}] [expr {max($t0, $t1)}] [expr {$row_servo + 1.8}]
    rect m1 [expr {min($xs_col, $t0) - 0.12}] [expr {$row_servo - 0.2}] [expr {max($xs_col, $t0) + 0.12}] [expr {$row_servo + 0.2}]
    set w0 [expr {$x + $side * 2.19}]
    set w1 [expr {$x - $side * 1.48}]
    rect nwell [expr {min($w0, $w1)}] [expr {$row_servo - 2.18}] [expr {max($w0, $w1)}] [expr {$row_servo + 2.62}]

    # Take the source down to its strap
    riser $xs_col [expr {$row_servo - 1.5}] via1 [dict get $pstrap $source] via2

    # Take the drain to its sink
    if {$drain in {gna gnb}} {
        riser $xd_col [expr {$row_servo - 1.5}] via1 $row_diode ""
        rect m1 [expr {$xd_col - 0.115}] [expr {$row_servo + 1.8}] [expr {$xd_col + 0.115}] [expr {$row_servo + 2.435}]
        rect m1 [expr {min($x, $xd_col) - 0.115}] [expr {$row_servo + 2.2}] [expr {max($x, $xd_col) + 0.115}] [expr {$row_servo + 2.435}]
    } else {
        set y [dict get $gate_line $drain]
        stack $xd_col [expr {$row_servo - 1.4}]
        rect m4 [expr {$xd_col - 0.2}] [expr {$y - 0.2}] [expr {$xd_col + 0.2}] [expr {$row_servo - 1.2}]
        via3 $xd_col $y
    }
}

# Join each servo's gates (gna, gnb) above the wells
foreach side {-1 1} {
    set x0 [expr {$xm + $side * 2.5}]
    set x1 [expr {$xm + $side * 7.5}]
    rect m1 [expr {min($x0, $x1)}] [expr {$row_servo + 2.2}] [expr {max($x0, $x1)}] [expr {$row_servo + 2.435}]
}

# Place the sink bias pfet XMBP in the returns' well, on vdd, gated by rcp
set xbp 32.7
set ybp 20.0
place $bias_pfet $xbp $ybp
rect m1 [expr {$xbp + 1.03}] [expr {$ybp - 0.2}] [expr {$x7 + 7.9}] [expr {$ybp + 0.2}]
riser [expr {$xbp - 1.145}] [expr {$ybp - 0.4}] via1 17.0 ""
rect m2 [expr {$xbp - 1.295}] 16.85 [expr {$xm + 0.15}] 17.15

# Bring rcp from the replica on metal4, along the top of the nfet cascodes
stack $xbp [expr {$ybp + 1.2}]
stack -36.0 $yr m2
rect m4 -36.2 6.7 -35.8 [expr {$yr + 0.2}]
rect m4 -36.2 6.7 [expr {$xbp + 0.2}] 7.1
rect m4 [expr {$xbp - 0.2}] 6.7 [expr {$xbp + 0.2}] [expr {$ybp + 1.4}]

# Place the compensation caps over the return cascodes, mirrored
# Each top plate (metal4) drops to its gate line, and each bottom plate
# rises to the vdd of the nearest return pair.
set ycap 21.3
foreach net {ga gb} dx {-9.0 9.0} pair {-1.8 5.4} {
    set x [expr {$shift + $dx}]
    place $servo_cap $x $ycap
    if {$net eq "gb"} { sideways }
    set y [dict get $gate_line $net]
    rect m4 [expr {$x - 1.0}] [expr {$y - 0.2}] [expr {$x + 1.0}] [expr {$ycap - 3.8}]
    via3 $x $y
    set strip [expr {$x + ($dx < 0 ? 6.92 : -6.92)}]
    rect m4 [expr {$strip - 0.2}] [expr {$ycap + 2.0}] [expr {$strip + 0.2}] [expr {$ptop - 0.2}]
    rect m4 [expr {min($strip, $pair) - 0.2}] [expr {$ptop - 0.6}] [expr {max($strip, $pair) + 0.2}] [expr {$ptop - 0.2}]
    stack $pair [expr {$ptop - 0.4}]
}

puts "input_mirrors: drawing tracks"

# Draw the tracks, all four the same length
foreach {net y} $track {
    rect m3 $track_left [expr {$y - 0.25}] $track_right [expr {$y + 0.25}]
}
label_net ra m3 0 [dict get $track ra]
label_net rb m3 0 [dict get $track rb]

# Draw the gate lines and label the servo nets, which the returns bench reads
foreach {net x0 x1} [list vcp [expr {$xc - 1.0}] 29.5 ga -23.4 [expr {$xm - 4.5}] gb -15.5 [expr {$xm + 6.6}]] {
    set y [dict get $gate_line $net]
    rect m3 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}
label_net ga m3 [expr {$xm - 4.8}] 14.4
label_net gb m3 [expr {$xm + 4.8}] 15.2
label_net gna m2 [expr {$xm - 4.8}] $row_diode
label_net gnb m2 [expr {$xm + 4.8}] $row_diode
label_net nb m2 $xm [expr {$row_sink + 4.275}]

# Label the ports
pin vdd 1 m1 0 [expr {$ptop + 0.205}]
pin vss 2 m1 0 -2.405
pin a 7 m3 [expr {$track_right - 0.3}] [dict get $track a]
pin b 8 m3 [expr {$track_right - 0.3}] [dict get $track b]
pin vcs 9 m1 -34.7 [expr {$row_cascode - 1.775}]
pin vcp 10 m1 [expr {$xs - 1.0}] [expr {$row_pcascode - 6.32}]

puts "input_mirrors: writing input_mirrors.gds"
select top cell
gds write input_mirrors
quit -noprompt
