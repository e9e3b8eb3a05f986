# tsuga-quad output mirror layout

load out_mirror -silent

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um \
        [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um \
        [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc place {device x y args} {
    set cell [magic::gencell_makecell sky130::$device {*}$args guard 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# Place the fold row and its island dummies
# The fold sources share one diffusion in finger pairs about their drains,
# ordered A BB AA BB ... AA B. The two centroids then lie 1/13 of a finger
# apart about the row centre, and the row maps onto itself when turned
# 180 degrees with A and B exchanged. The tracks, the common-gate devices and
# the dummies below follow that turn, so da and db see the same wiring.
# Thirteen fingers leave a drain at each row end, and LVS drops a dummy only
# when its drain, gate and source share one net, so the end dummies stand on
# islands of their own, tied wholly to vdd, 0.3 um from the row.
# Column k of the row sits at (k - 13) * 6.29 um.
proc column {k} { return [expr {($k - 13) * 6.29}] }
place sky130_fd_pr__pfet_01v8 0 0 w 10 l 6 nf 26
place sky130_fd_pr__pfet_01v8 -85.5 0 w 10 l 6 nf 1
place sky130_fd_pr__pfet_01v8 85.5 0 w 10 l 6 nf 1

# Place the common-gate devices beyond the dummies
# Their outer columns are the sources, so the drain node keeps one diffusion.
place sky130_fd_pr__pfet_01v8_lvt -91.2 0 w 10 l 1 nf 2
place sky130_fd_pr__pfet_01v8_lvt 91.2 0 w 10 l 1 nf 2

# Draw the n-well and its vdd tie ring
box values -94.0um -6.5um 94.0um 6.5um
sky130::nwell_draw
rect mcon -93.6 6.415 93.6 6.585
rect mcon -93.6 -6.585 93.6 -6.415
rect mcon -94.085 -6.1 -93.915 6.1
rect mcon 93.915 -6.1 94.085 6.1
rect m1 -94.115 6.385 94.115 6.615
rect m1 -94.115 -6.615 94.115 -6.385
rect m1 -94.115 -6.615 -93.885 6.615
rect m1 93.885 -6.615 94.115 6.615

# Join the source columns and the dummies on the vdd track
rect m2 -94.18 -0.3 94.18 0.3
for {set k 1} {$k <= 25} {incr k 2} { via1 [column $k] 0 }
foreach x {-94.0 -88.645 -82.355 82.355 88.645 94.0} { via1 $x 0 }

# Join the drain columns on the da and db tracks
rect m2 -92.67 1.82 [expr {[column 24] + 0.18}] 2.18
rect m2 [expr {[column 2] - 0.18}] -2.18 92.67 -1.82
foreach k {0 4 8 12 16 20 24} {
    via1 [column $k] 2.0
    via1 [column [expr {26 - $k}]] -2.0
}
foreach x {-92.49 -89.91} {
    via1 $x 2.0
    via1 [expr {-$x}] -2.0
}

# Strap the fold gates on both sides
rect m1 -81.605 5.16 81.605 5.60
rect m1 -81.605 -5.60 81.605 -5.16

# Tie the dummy gates to the ring
foreach x {-88.48 82.52} {
    rect m1 $x 5.16 [expr {$x + 5.96}] 6.6
    rect m1 $x -6.6 [expr {$x + 5.96}] -5.16
}

# Bring vbf out above the ring
via1 0 5.38
rect m2 -0.15 5.2 0.15 7.8

# Strap the common-gate gates and join them over the top on metal3
foreach x {-91.2 91.2} {
    rect m1 [expr {$x - 1.125}] 5.16 [expr {$x + 1.125}] 5.60
    via1 $x 5.38
    rect m2 [expr {$x - 0.15}] 5.2 [expr {$x + 0.15}] 8.8
    via2 $x 8.5
}
rect m3 -91.4 8.3 91.4 8.7

# Take fa and out down from the common-gate drains
foreach x {-91.2 91.2} {
    via1 $x -3.5
    via2 $x -3.5
}

# Place the A-side fold mirror below the A end
# The bottoms interdigitate as A O O A on one diffusion of 1 um fingers, so
# their centroids coincide. The outer drain columns are ka, the middle one ko,
# and the two sources between them vss. Their end dummies stand on islands of
# their own, tied wholly to vss, 0.3 um from the row. The cascodes share no
# net, so they form a mirrored pair on the row above between island dummies.
set xn -80.0
set yn -17.0
set yk [expr {$yn + 4}]
place sky130_fd_pr__nfet_01v8 $xn $yn w 1 l 2 nf 4
place sky130_fd_pr__nfet_01v8 [expr {$xn - 6.32}] $yn w 1 l 2 nf 1
place sky130_fd_pr__nfet_01v8 [expr {$xn + 6.32}] $yn w 1 l 2 nf 1
place sky130_fd_pr__nfet_01v8_lvt [expr {$xn - 1.6}] $yk w 2 l 0.5 nf 2
place sky130_fd_pr__nfet_01v8_lvt [expr {$xn + 1.6}] $yk w 2 l 0.5 nf 2
place sky130_fd_pr__nfet_01v8_lvt [expr {$xn - 3.475}] $yk w 2 l 0.5 nf 1
place sky130_fd_pr__nfet_01v8_lvt [expr {$xn + 3.475}] $yk w 2 l 0.5 nf 1

# Draw the vss tie ring around the mirror
set half 8.73
set left [expr {$xn - $half}]
set right [expr {$xn + $half}]
set bottom [expr {$yn - 2.5}]
set top [expr {$yn + 6.4}]
box values ${left}um ${bottom}um ${right}um ${top}um
sky130::subconn_guard_draw
rect mcon [expr {$left + 0.4}] [expr {$top - 0.085}] [expr {$right - 0.4}] [expr {$top + 0.085}]
rect mcon [expr {$left + 0.4}] [expr {$bottom - 0.085}] [expr {$right - 0.4}] [expr {$bottom + 0.085}]
rect mcon [expr {$left - 0.085}] [expr {$bottom + 0.4}] [expr {$left + 0.085}] [expr {$top - 0.4}]
rect mcon [expr {$right - 0.085}] [expr {$bottom + 0.4}] [expr {$right + 0.085}] [expr {$top - 0.4}]
rect m1 [expr {$left - 0.115}] [expr {$top - 0.115}] [expr {$right + 0.115}] [expr {$top + 0.115}]
rect m1 [expr {$left - 0.115}] [expr {$bottom - 0.115}] [expr {$right + 0.115}] [expr {$bottom + 0.115}]
rect m1 [expr {$left - 0.115}] [expr {$bottom - 0.115}] [expr {$left + 0.115}] [expr {$top + 0.115}]
rect m1 [expr {$right - 0.115}] [expr {$bottom - 0.115}] [expr {$right + 0.115}] [expr {$top + 0.115}]

# Tie the mirror sources and dummies to the ring
foreach side {-1 1} {
    set edge [expr {$xn + $side * $half}]
    set island [expr {$xn + $side * 6.32}]
    rect m1 [expr {min($xn + $side * 5.175, $edge)}] [expr {$yn - 0.2}] \
        [expr {max($xn + $side * 5.175, $edge)}] [expr {$yn + 0.2}]
    rect m1 [expr {$island - 0.98}] $bottom [expr {$island + 0.98}] [expr {$yn - 0.66}]
    set source [expr {$xn + $side * 2.29}]
    via1 $source [expr {$yn - 0.2}]
    via1 $source $bottom
    rect m2 [expr {$source - 0.13}] [expr {$bottom - 0.18}] [expr {$source + 0.13}] [expr {$yn - 0.02}]
    rect m1 [expr {min($xn + $side * 3.87, $edge)}] [expr {$yk - 0.2}] \
        [expr {max($xn + $side * 3.87, $edge)}] [expr {$yk + 0.2}]
    rect m1 [expr {min($xn + $side * 3.87, $xn + $side * 3.08)}] [expr {$yk - 0.2}] \
        [expr {max($xn + $side * 3.87, $xn + $side * 3.08)}] [expr {$yk + 0.2}]
    set gate [expr {$xn + $side * 3.475}]
    rect m1 [expr {$gate - 0.23}] [expr {$yk + 1.16}] [expr {$gate + 0.23}] $top
}

# Strap the mirror gates (fa) and the cascode gates (vck)
rect m1 [expr {$xn - 4.415}] [expr {$yn + 0.66}] [expr {$xn + 4.415}] [expr {$yn + 0.96}]
rect m1 [expr {$xn - 2.23}] [expr {$yk + 1.16}] [expr {$xn + 2.23}] [expr {$yk + 1.60}]

# Join the outer drain columns on metal3 (ka)
foreach x [list [expr {$xn - 4.58}] [expr {$xn + 4.58}]] {
    via1 $x [expr {$yn + 0.2}]
    via2 $x [expr {$yn + 1.4}]
}
rect m2 [expr {$xn + 4.43}] [expr {$yn + 0.02}] [expr {$xn + 4.73}] [expr {$yn + 1.58}]
rect m3 [expr {$xn - 4.78}] [expr {$yn + 1.2}] [expr {$xn + 4.78}] [expr {$yn + 1.6}]

# Join the bottom drains to their cascode sources (ka, ko)
via1 $xn [expr {$yn + 0.2}]
rect m2 [expr {$xn - 4.73}] [expr {$yn + 0.02}] [expr {$xn - 4.43}] [expr {$yk + 0.58}]
rect m2 [expr {$xn - 0.15}] [expr {$yn + 0.02}] [expr {$xn + 0.15}] [expr {$yk + 0.58}]
foreach side {-1 1} {
    foreach dx {0.81 2.39} { via1 [expr {$xn + $side * $dx}] [expr {$yk + 0.4}] }
}
rect m2 [expr {$xn - 4.73}] [expr {$yk + 0.22}] [expr {$xn - 0.31}] [expr {$yk + 0.58}]
rect m2 [expr {$xn - 0.15}] [expr {$yk + 0.22}] [expr {$xn + 2.57}] [expr {$yk + 0.58}]

# Close the diode: cascode drain to the mirror gates
via1 [expr {$xn - 1.6}] [expr {$yk - 0.5}]
via1 [expr {$xn - 1.6}] [expr {$yn + 0.81}]
rect m2 [expr {$xn - 1.75}] [expr {$yn + 0.63}] [expr {$xn - 1.45}] [expr {$yk - 0.32}]
via2 [expr {$xn - 1.6}] [expr {$yn + 2.3}]

# Name the mirror's inner nets for the benches
foreach {name x} [list fa [expr {$xn - 1.6}] ka [expr {$xn - 4.58}] ko $xn] {
    box values [expr {$x - 0.1}]um [expr {$yn + 2.8}]um [expr {$x + 0.1}]um [expr {$yn + 3.0}]um
    label $name c metal2
}

# Route fa on metal3 from the A common-gate drain
rect m3 -91.4 [expr {$yn + 2.1}] [expr {$xn - 1.4}] [expr {$yn + 2.5}]
rect m3 -91.4 [expr {$yn + 2.1}] -91.0 -3.3

# Route out on metal3 from the B common-gate drain to the cascode drain
via1 [expr {$xn + 1.6}] [expr {$yk - 0.5}]
via2 [expr {$xn + 1.6}] [expr {$yk - 0.5}]
rect m3 [expr {$xn + 1.4}] [expr {$yk - 0.7}] 91.4 [expr {$yk - 0.3}]
rect m3 91.0 [expr {$yk - 0.7}] 91.4 -3.3

# Label the ports
pin vdd metal1 -60.0 6.385 -59.0 6.615 1
pin vss metal1 [expr {$xn - 1.0}] [expr {$bottom - 0.115}] [expr {$xn + 1.0}] [expr {$bottom + 0.115}] 2
pin da metal2 -40.0 1.82 -39.0 2.18 3
pin db metal2 39.0 -2.18 40.0 -1.82 4
pin out metal3 0.0 [expr {$yk - 0.7}] 1.0 [expr {$yk - 0.3}] 5
pin vbf metal2 -0.15 7.3 0.15 7.8 6
pin vbcg metal3 -1.0 8.3 0.0 8.7 7
pin vck metal1 [expr {$xn - 0.5}] [expr {$yk + 1.3}] [expr {$xn + 0.5}] [expr {$yk + 1.6}] 8

# Write the GDS and quit
select top cell
gds write out_mirror
quit -noprompt
