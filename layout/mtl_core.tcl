# mtl_core layout

puts "mtl_core: placing devices"
drc off
load mtl_core

# Paint one rectangle, in um
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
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

# Net landings: metal3 tracks above the vss row, the vss rail on metal1,
# and the tracks below the vss row that serve the lower pockets
set upper {
    vsl {5.0 m3} da {6.0 m3} db {6.0 m3} vbf {7.5 m3} vdd {9.5 m3}
    mid {-5.5 m3} d5a {-6.5 m3} a {-7.5 m3} b {-8.5 m3} d5b {-9.5 m3}
    taila {-4.5 m3} sinka {-5.5 m3} mirrora {-8.5 m3} g6a {-10.5 m3}
    tailb {-4.5 m3} sinkb {-5.5 m3} mirrorb {-7.5 m3} g6b {-10.5 m3}
    vss {-14.955 m1}
}
set lower {
    b {-16.5 m3} da {-17.5 m3} vsl {-18.5 m3} db {-19.5 m3} a {-20.5 m3}
    mid {-21.5 m3} vdd {-22.5 m3}
}

# Drop on metal2 from metal1 at (x, y) to the landing of a net
proc drop {x y net {tracks upper}} {
    upvar #0 $tracks landing
    lassign [dict get $landing $net] end layer
    via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {min($y, $end) - 0.24}] [expr {$x + 0.15}] [expr {max($y, $end) + 0.24}]
    if {$layer eq "m3"} {
        via2 $x $end
    } else {
        via1 $x $end
    }
}

# Join two metal3 tracks with a metal2 riser
proc riser {x y0 y1} {
    rect m2 [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.24}] [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.24}]
    via2 $x $y0
    via2 $x $y1
}

# Place a device by the centre of its diffusion. The generator centres the
# cell on its poly, which leaves the diffusion 0.155 um low once the bottom
# gate contact is left out.
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um [expr {$y + 0.155}]um
}

proc pin {name index layer x y} {
    box values [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    label $name c $layer
    port make $index
}

# Generate the devices, gates contacted on top only
set device sky130::sky130_fd_pr__nfet_01v8_lvt
set pair [magic::gencell_makecell $device w 2.9 l 4.8 nf 2 guard 0 topc 1 botc 0]
set dummy [magic::gencell_makecell $device w 2.9 l 4.8 nf 1 guard 0 topc 1 botc 0]
set copy [magic::gencell_makecell $device w 16 l 1 nf 2 guard 0 topc 1 botc 0]
set pitch 5.09

# Place a loop finger and its dummy in a p-well of their own
# Side -1 puts the dummy on the left. The finger's source strip is shared with
# the dummy, whose gate ties to the outer strip, and the drain strip ends the
# diffusion. The drops land on the track set named and miss every drop that
# rises from the vss row.
proc pocket {cell x y side source drain tracks} {
    global pitch
    place $cell $x $y
    set outer [expr {$x + $side * $pitch}]
    set inner [expr {$x - $side * $pitch}]

    # Strap the source strips below the fingers
    foreach s [list $outer $x] {
        rect m1 [expr {$s - 0.115}] [expr {$y - 2.0}] [expr {$s + 0.115}] [expr {$y - 1.4}]
    }
    rect m1 [expr {min($outer, $x) - 0.115}] [expr {$y - 2.0}] [expr {max($outer, $x) + 0.115}] [expr {$y - 1.7}]
    drop [expr {$x + $side * 2.08}] [expr {$y - 1.85}] $source $tracks

    # Tie the dummy gate to the outer strip
    set near [expr {$outer - $side * 0.4}]
    set far [expr {$outer + $side * 0.115}]
    rect m1 [expr {min($near, $far)}] [expr {$y + 1.4}] [expr {max($near, $far)}] [expr {$y + 1.84}]

    # Rise from the gate and the drain
    set g [expr {$x - $side * 2.545}]
    rect m1 [expr {$g - 0.25}] [expr {$y + 1.61}] [expr {$g + 0.25}] [expr {$y + 2.05}]
    drop $g [expr {$y + 1.85}] vsl $tracks
    rect m1 [expr {$inner - 0.145}] [expr {$y - 1.45}] [expr {$inner + 0.145}] [expr {$y + 1.45}]
    drop $inner [expr {$y + 0.9}] $drain $tracks

    # Add the pocket tap on its own strip
    tap psd psc [expr {$x - 5.21}] [expr {$y - 2.75}] [expr {$x + 5.21}] [expr {$y - 2.34}]
    rect pwell [expr {$x - 5.61}] [expr {$y - 2.9}] [expr {$x + 5.61}] [expr {$y + 2.0}]
}

# Surround a row of pockets with deep n-well and an n-well ring to vdd
# Painting the ring's n-well first leaves the pockets' p-wells standing, with
# n-well strips between them.
proc ring {y} {
    rect dnwell -19.33 [expr {$y - 4.1}] 19.33 [expr {$y + 3.2}]
    rect nwell -19.83 [expr {$y - 4.6}] 19.83 [expr {$y + 3.7}]
    tap nsd nsc -19.185 [expr {$y + 2.395}] 19.185 [expr {$y + 2.805}]
    tap nsd nsc -19.185 [expr {$y - 3.705}] 19.185 [expr {$y - 3.295}]
    tap nsd nsc -19.185 [expr {$y - 3.705}] -18.775 [expr {$y + 2.805}]
    tap nsd nsc 18.775 [expr {$y - 3.705}] 19.185 [expr {$y + 2.805}]
}

# Place the pockets cross-coupled on two rows about the vss row
# Whole pockets side by side on one row put M3A and M3B on opposite sides of
# M1, so a linear gradient gives the two loops equal and opposite errors. Each
# of M3A, M1 and M3B is split into two one-finger pockets, M3A M1 M3B above
# and M3B M1 M3A below, each row 13 um from the vss row. The lower row
# mirrors the upper one, so M3A, M3B and M1 share the vss row's centroid in
# x and in y, and each device has one finger conducting either way.
set spacing 12.52
foreach {row tracks} {0 upper -26.0 lower} {
    ring $row
    set x [expr {$row == 0 ? -$spacing : $spacing}]
    pocket $pair $x $row [expr {$x < 0 ? -1 : 1}] a da $tracks
    pocket $pair 0 $row [expr {$row == 0 ? -1 : 1}] mid vsl $tracks
    set x [expr {-$x}]
    pocket $pair $x $row [expr {$x < 0 ? -1 : 1}] b db $tracks
}

# Tie each pocket to its own source
drop -17.3 -2.545 a
drop -4.78 -2.545 mid
drop 17.3 -2.545 b
drop 17.3 -28.545 a lower
drop 4.78 -28.545 mid lower
drop -17.3 -28.545 b lower

# Tie each ring to vdd
foreach x {-18.98 18.98} {
    drop $x 2.0 vdd
    drop $x -26.0 vdd lower
}

# Place M6A and M6B beside the pockets, drain in the middle
foreach {x drain source} {-37.5 da d5a 37.5 db d5b} {
    place $copy $x 0
    set side [expr {$x < 0 ? -1 : 1}]

    # Join the gates and drop to the servo output
    rect m1 [expr {$x - 1.125}] 8.16 [expr {$x + 1.125}] 8.39
    set g [expr {$x - $side * 0.645}]
    rect m1 [expr {$g - 0.25}] 8.16 [expr {$g + 0.25}] 8.6
    drop $g 8.4 [expr {$side < 0 ? "g6a" : "g6b"}]

    rect m1 [expr {$x - 0.145}] -8.0 [expr {$x + 0.145}] 8.0
    drop $x 3.0 $drain

    # Strap the sources below the fingers
    foreach s [list [expr {$x - 1.29}] [expr {$x + 1.29}]] {
        rect m1 [expr {$s - 0.115}] -8.25 [expr {$s + 0.115}] -7.95
    }
    rect m1 [expr {$x - 1.405}] -8.54 [expr {$x + 1.405}] -8.2
    drop $x -8.37 $source

    set t [expr {$x + $side * 1.94}]
    tap psd psc [expr {$t - 0.205}] -8.0 [expr {$t + 0.205}] 8.0
    drop $t -3.5 vss
}

# Place the vss row: M4A M5B M2 M5A M4B, then mirrored
# Every device has one finger in each half, so every centroid, A's and B's
# alike, sits on the axis, and a linear gradient leaves the M4-to-M5 copy
# and the loop sums the same for A and B. The fingers of a pair share their
# vss source and the diffusion breaks between pairs, so each finger sees the
# same diffusion edges. Each pair lists its drains and gates left to right.
set row -13.0
set pairs {
    -21.54 {a a b d5b}
    -10.77 {mid mid a d5a}
    0      {b b b b}
    10.77  {d5a a mid mid}
    21.54  {d5b b a a}
}
foreach {x nets} $pairs {
    place $pair $x $row
    lassign $nets left_drain left_gate right_gate right_drain
    foreach {s net} [list [expr {$x - $pitch}] $left_drain [expr {$x + $pitch}] $right_drain] {
        rect m1 [expr {$s - 0.145}] [expr {$row - 1.45}] [expr {$s + 0.145}] [expr {$row + 1.45}]
        drop $s [expr {$row + 0.9}] $net
    }
    foreach {g net} [list [expr {$x - 2.545}] $left_gate [expr {$x + 2.545}] $right_gate] {
        rect m1 [expr {$g - 0.25}] [expr {$row + 1.61}] [expr {$g + 0.25}] [expr {$row + 2.05}]
        drop $g [expr {$row + 1.85}] $net
    }
    rect m1 [expr {$x - 0.115}] [expr {$row - 1.8}] [expr {$x + 0.115}] [expr {$row - 1.4}]
}

# Add a dummy at each row end, every terminal on vss
foreach x {-29.765 29.765} {
    place $dummy $x $row
    foreach s [list [expr {$x - 2.545}] [expr {$x + 2.545}]] {
        rect m1 [expr {$s - 0.115}] [expr {$row - 1.8}] [expr {$s + 0.115}] [expr {$row - 1.4}]
    }
    set outer [expr {$x + ($x < 0 ? -2.545 : 2.545)}]
    set inner [expr {$x + ($x < 0 ? -2.03 : 2.03)}]
    rect m1 [expr {min($outer, $inner) - 0.115}] [expr {$row + 1.4}] [expr {max($outer, $inner) + 0.115}] [expr {$row + 1.84}]
}
tap psd psc -39.645 -15.16 39.645 -14.75

# Generate the servo devices, gates contacted on top only
set pfet [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 10 l 6 nf 1 guard 0 topc 1 botc 0]
set input [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 8 l 1 nf 1 guard 0 topc 1 botc 0]
set diode [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 4 nf 1 guard 0 topc 1 botc 0]
set mirror [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 4 nf 2 guard 0 topc 1 botc 0]
set capacitor [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 3 l 6 nf 2 guard 0 topc 1 botc 0]

# Place a device by its cell origin
proc origin {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Drop from a diffusion strip, widened where the via lands
proc strip_drop {x y0 y1 y net} {
    rect m1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1
    drop $x $y $net
}

# Strap a source strip down to the vss tap
proc strap {x bottom} {
    rect m1 [expr {$x - 0.115}] -14.9 [expr {$x + 0.115}] [expr {$bottom + 0.1}]
}

# Place one servo input device, its inner and outer strips dropped to their
# nets and its gate to the net that it senses
proc servo_input {c side inner outer gate} {
    global input
    origin $input $c 1.0
    strip_drop [expr {$c - $side * 0.645}] -3.18 -2.4 -2.8 $inner
    strip_drop [expr {$c + $side * 0.645}] -3.18 -2.4 -2.8 $outer
    rect m1 [expr {$c - 0.25}] 5.025 [expr {$c + 0.25}] 5.465
    drop $c 5.245 $gate
}

# Place each servo beside its M6, mirrored about the axis
# The pfets share one n-well row above the nets that the servo uses, and the
# nfets sit on the vss tap row below them, so every terminal drops straight to
# its net's track.
foreach {side tail sink held node mirror_net out} {-1 taila sinka d5a a mirrora g6a 1 tailb sinkb d5b b mirrorb g6b} {
    set s $side

    # Input pair, node side nearer the array, sources facing each other
    servo_input [expr {$s * 43.0}] $s $mirror_net $tail $node
    servo_input [expr {$s * 45.0}] $s $tail $sink $held

    # Tail and load from the fold reference, sources joined to the n-well tap
    set c [expr {$s * 49.5}]
    origin $pfet $c 1.0
    strip_drop [expr {$c - $s * 3.145}] -4.18 -3.4 -3.8 $tail
    set c [expr {$s * 57.5}]
    origin $pfet $c 1.0
    strip_drop [expr {$c + $s * 3.145}] -4.18 -3.4 -3.8 $out
    rect m1 [expr {min($s * 46.52, $s * 60.98)}] 6.025 [expr {max($s * 46.52, $s * 60.98)}] 6.255
    rect m1 [expr {$s * 49.5 - 0.25}] 6.025 [expr {$s * 49.5 + 0.25}] 6.465
    drop [expr {$s * 49.5}] 6.245 vbf
    tap nsd nsc [expr {$s * 53.5 - 0.21}] -3.9 [expr {$s * 53.5 + 0.21}] 5.6
    rect m1 [expr {$s * 53.5 - 0.97}] -4.5 [expr {$s * 53.5 + 0.97}] -3.7
    drop [expr {$s * 53.5}] 0.0 vdd
    rect nwell [expr {min($s * 41.9, $s * 61.2)}] -4.6 [expr {max($s * 41.9, $s * 61.2)}] 6.6

    # Mirror output, two fingers, drain in the middle
    set c [expr {$s * 46.0}]
    origin $mirror $c -12.845
    strap [expr {$c - 4.29}] -14.0
    strap [expr {$c + 4.29}] -14.0
    strip_drop $c -13.9 -12.0 -12.6 $out
    rect m1 [expr {$c - 4.125}] -11.84 [expr {$c + 4.125}] -11.61
    set g [expr {$c + $s * 2.145}]
    rect m1 [expr {$g - 0.25}] -11.84 [expr {$g + 0.25}] -11.4
    drop $g -11.62 $mirror_net

    # Diodes of the pair, drain strip outer
    foreach {centre net} [list 54.0 $mirror_net 60.0 $sink] {
        set c [expr {$s * $centre}]
        origin $diode $c -12.845
        strap [expr {$c - $s * 2.145}] -14.0
        set d [expr {$c + $s * 2.145}]
        strip_drop $d -13.9 -12.0 -12.6 $net
        rect m1 [expr {min($c + $s * 1.75, $d + $s * 0.115)}] -12.1 [expr {max($c + $s * 1.75, $d + $s * 0.115)}] -11.61
        rect m1 [expr {$c - 1.98}] -11.84 [expr {$c + 1.98}] -11.61
    }

    # Gate capacitor, every strip on vss
    set c [expr {$s * 70.5}]
    origin $capacitor $c -12.6
    foreach k {-1 0 1} {
        strap [expr {$c + $k * 6.29}] -14.255
    }
    rect m1 [expr {$c - 6.125}] -11.095 [expr {$c + 6.125}] -10.865
    set g [expr {$c - $s * 3.145}]
    rect m1 [expr {$g - 0.25}] -11.095 [expr {$g + 0.25}] -10.7
    drop $g -10.9 $out

    # Extend the vss tap under the servo, overlapping the row's own
    tap psd psc [expr {min($s * 39.0, $s * 77.3)}] -15.16 [expr {max($s * 39.0, $s * 77.3)}] -14.75
}

puts "mtl_core: drawing tracks"

# Draw the tracks above the vss row
# da and db share one track, mirrored. a and b run on neighbouring tracks of
# equal length, each with six drops from the row, two from its upper pocket,
# a riser from below, and d5a or d5b on its far side.
rect m3 -38.445 4.75 38.445 5.25
rect m3 -37.8 5.75 -7.13 6.25
rect m3 7.13 5.75 37.8 6.25
rect m3 -16.16 -5.75 16.16 -5.25
rect m3 -33.0 -7.75 33.0 -7.25
rect m3 -33.0 -8.75 33.0 -8.25
rect m3 -16.75 -9.75 37.8 -9.25

# Run d5a on to x = 16.75, the mirror of d5b, so that a beside d5a and b
# beside d5b couple over equal lengths.
rect m3 -37.8 -6.75 16.75 -6.25

# Draw the servo tracks
# Each side's node and held drain run out to its input pair; the servo nets
# of A and B take mirrored tracks except where the core's own tracks differ.
rect m3 -45.25 -6.75 -37.8 -6.25
rect m3 37.8 -9.75 45.25 -9.25
rect m3 -43.25 -7.75 -33.0 -7.25
rect m3 33.0 -8.75 43.25 -8.25
foreach {s node_y} {-1 -8.5 1 -7.5} {
    foreach {y x0 x1} [list -4.5 43.4 46.6 -5.5 45.4 62.4 $node_y 42.1 56.4 -10.5 36.6 67.6] {
        rect m3 [expr {min($s * $x0, $s * $x1)}] [expr {$y - 0.25}] [expr {max($s * $x0, $s * $x1)}] [expr {$y + 0.25}]
    }
}
rect m3 -50.0 7.25 50.0 7.75
rect m3 -53.75 9.25 53.75 9.75

# Draw the tracks below the vss row
# da and db cross the axis on tracks of their own, with vsl between them.
# b above da and a below db face them over equal lengths, so the tracks
# load A and B alike.
rect m3 -17.6 -16.75 -10.45 -16.25
rect m3 -21.85 -17.75 7.75 -17.25
rect m3 -10.3 -18.75 10.3 -18.25
rect m3 -7.75 -19.75 21.85 -19.25
rect m3 10.45 -20.75 17.6 -20.25
rect m3 0.7 -21.75 5.1 -21.25
rect m3 -34.8 -22.75 -18.7 -22.25
rect m3 18.7 -22.75 34.8 -22.25

# Join the lower tracks to the upper ones
# The risers pass the vss row between its drops, at pair centres.
riser -21.54 -17.5 6.0
riser 21.54 -19.5 6.0
riser -1.0 -18.5 5.0
riser 1.0 -21.5 -5.5
riser 10.77 -20.5 -7.5
riser -10.77 -16.5 -8.5
riser -34.5 -22.5 9.5
riser 34.5 -22.5 9.5

# Label the ports
pin vdd 1 m1 0 2.6
pin vss 2 m1 0 -14.955
pin vsl 3 m3 0 5.0
pin a 4 m3 0 -7.5
pin b 5 m3 0 -8.5
pin da 6 m3 -30.0 6.0
pin db 7 m3 30.0 6.0
pin vbf 8 m3 0 7.5

# Label the inner nets that benches read
proc name {text layer x y} {
    box values [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    label $text c $layer
}
name d5a m3 -40.0 -6.5
name d5b m3 40.0 -9.5
name g6a m3 -40.0 -10.5
name g6b m3 40.0 -10.5

puts "mtl_core: writing mtl_core.gds"
select top cell
gds write mtl_core
quit -noprompt
