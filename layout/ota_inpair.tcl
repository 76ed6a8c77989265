# ---------------------------------------------------------------------------------------------
# ota_inpair.tcl: OTA input pair, cross-coupled quad with dummies
# ---------------------------------------------------------------------------------------------
# Four by four units of nfet_01v8 3/7 um. The inner two by two are the two devices, each as two
# halves on a diagonal. Every unit is the same generated cell. Rows 0 and 2 are flipped, so the
# gate contacts of the inner rows face each other across the middle channel and those of the
# outer rows face the ring.

# ---- Unit and grid ----
# The generator works in internal units, so microns are set only after it has run
load ota_inpair
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 3 l 7 nf 1 m 1 guard 0 topc 1 botc 0]
units microns
box values 0 0 0 0

# Unit geometry from the generator, about the centre of its diffusion
set strip_x     3.645
set strip_half  0.115
set metal_x     3.76
set diff_half   1.5
set pad_y       1.775

# The diffusion centre lies 0.155 um below the cell's origin
set diff_centre -0.155

# Grid of diffusion centres
set pitch_x     8.6
set columns     [list [expr {-1.5 * $pitch_x}] [expr {-0.5 * $pitch_x}] \
                      [expr { 0.5 * $pitch_x}] [expr { 1.5 * $pitch_x}]]
set rows        {-8.875 -2.875 2.875 8.875}
set flips       {v {} v {}}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {type x y half} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ---- Units ----
# Inner units on the diagonals
set names {
    {dummy_0_0 dummy_0_1 dummy_0_2 dummy_0_3}
    {dummy_1_0 xmm_1     xmp_1     dummy_1_3}
    {dummy_2_0 xmp_0     xmm_0     dummy_2_3}
    {dummy_3_0 dummy_3_1 dummy_3_2 dummy_3_3}
}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        box values 0 0 0 0
        getcell $unit {*}[lindex $flips $r] child 0 $diff_centre \
            parent [lindex $columns $c] [lindex $rows $r]
        identify [lindex $names $r $c]
    }
}

lassign $columns x0 x1 x2 x3
lassign $rows y0 y1 y2 y3

# ---- Substrate ring (vss) ----
set ring_x 17.3
set ring_y [expr {$y3 + 2.46}]
set ring_w 0.9
foreach side {left right bottom top} {
    switch $side {
        left   {set b [list [expr {-$ring_x - $ring_w}] [expr {-$ring_y - $ring_w}] [expr {-$ring_x}] [expr {$ring_y + $ring_w}]]}
        right  {set b [list $ring_x [expr {-$ring_y - $ring_w}] [expr {$ring_x + $ring_w}] [expr {$ring_y + $ring_w}]]}
        bottom {set b [list [expr {-$ring_x - $ring_w}] [expr {-$ring_y - $ring_w}] [expr {$ring_x + $ring_w}] [expr {-$ring_y}]]}
        top    {set b [list [expr {-$ring_x - $ring_w}] $ring_y [expr {$ring_x + $ring_w}] [expr {$ring_y + $ring_w}]]}
    }
    lassign $b bx1 by1 bx2 by2
    rect psd  $bx1 $by1 $bx2 $by2
    rect li   $bx1 $by1 $bx2 $by2
    rect m1   $bx1 $by1 $bx2 $by2
    if {$side eq "left" || $side eq "right"} {
        set xm [expr {($bx1 + $bx2) / 2.0}]
        rect psc  [expr {$xm - 0.085}] [expr {$by1 + 0.3}] [expr {$xm + 0.085}] [expr {$by2 - 0.3}]
        rect mcon [expr {$xm - 0.085}] [expr {$by1 + 0.9}] [expr {$xm + 0.085}] [expr {$by2 - 0.9}]
    } else {
        set ym [expr {($by1 + $by2) / 2.0}]
        rect psc  [expr {$bx1 + 0.3}] [expr {$ym - 0.085}] [expr {$bx2 - 0.3}] [expr {$ym + 0.085}]
        rect mcon [expr {$bx1 + 0.9}] [expr {$ym - 0.085}] [expr {$bx2 - 0.9}] [expr {$ym + 0.085}]
    }
}

# ---- Dummies to vss ----
# Outer rows: one bar over their gate contacts and drains to the ring
set left  [expr {$x0 - $metal_x}]
set right [expr {$x3 + $metal_x}]
rect m1 $left [expr {$y3 + 1.4}] $right $ring_y
rect m1 $left [expr {-$ring_y}] $right [expr {$y0 - 1.4}]

# End columns: gate contacts and drains joined across the middle channel, outer drains to the ring
foreach x [list $x0 $x3] {
    rect m1 [expr {$x - $metal_x}] [expr {$y1 + 1.4}] [expr {$x + $metal_x}] [expr {$y2 - 1.4}]
}
rect m1 [expr {-$ring_x}] [expr {$y1 - $diff_half}] [expr {$x0 - $strip_x + $strip_half}] [expr {$y2 + $diff_half}]
rect m1 [expr {$x3 + $strip_x - $strip_half}] [expr {$y1 - $diff_half}] $ring_x [expr {$y2 + $diff_half}]

# ---- Sources and drains ----
# Three met2 tracks in the channel beside each inner row (ns, dp, dm outwards), joined at the
# sides by met3.
set ns_x [expr {$x0 + 2.0}]
set dp_x [expr {$x3 - 1.0}]
set dm_x [expr {$x3 + 1.0}]

proc track {y x_from x_to} {
    rect m2 [expr {min($x_from, $x_to) - 0.25}] [expr {$y - 0.2}] \
            [expr {max($x_from, $x_to) + 0.25}] [expr {$y + 0.2}]
}

proc drop {x y_row y_track} {
    global strip_half
    set edge [expr {$y_track > $y_row ? 1.5 : -1.5}]
    rect m1 [expr {$x - $strip_half}] [expr {min($y_row + $edge, $y_track)}] \
            [expr {$x + $strip_half}] [expr {max($y_row + $edge, $y_track)}]
    via via1 $x $y_track 0.2
}

# Upper inner row: xmp_0 at x1, xmm_0 at x2; lower inner row: xmm_1 at x1, xmp_1 at x2
foreach {y_row side drain_1 drain_2} [list $y2 1 dp dm $y1 -1 dm dp] {
    set y_ns [expr {$y_row + $side * 2.0}]
    set y_dp [expr {$y_row + $side * 2.8}]
    set y_dm [expr {$y_row + $side * 3.6}]
    drop [expr {$x1 - $strip_x}] $y_row $y_ns
    drop [expr {$x2 - $strip_x}] $y_row $y_ns
    drop [expr {$x1 + $strip_x}] $y_row [set y_$drain_1]
    drop [expr {$x2 + $strip_x}] $y_row [set y_$drain_2]
    track $y_ns $ns_x [expr {$x2 - $strip_x}]
    track [set y_$drain_1] [expr {$x1 + $strip_x}] [set ${drain_1}_x]
    track [set y_$drain_2] [expr {$x2 + $strip_x}] [set ${drain_2}_x]
    via via2 $ns_x $y_ns 0.25
    via via2 $dp_x $y_dp 0.25
    via via2 $dm_x $y_dm 0.25
}
foreach {net y_end} {ns 2.0 dp 2.8 dm 3.6} {
    set x [set ${net}_x]
    rect m3 [expr {$x - 0.25}] [expr {$y1 - $y_end - 0.25}] [expr {$x + 0.25}] [expr {$y2 + $y_end + 0.25}]
}

# ---- Gates ----
# inp joins xmp_0 and xmp_1 on met2, inm joins xmm_0 and xmm_1 on met3, on two tracks in the
# middle channel that cross only where each turns
set y_inp [expr {($y1 + $y2) / 2.0 - 0.4}]
set y_inm [expr {($y1 + $y2) / 2.0 + 0.4}]
set inp_upper [expr {$x1 + 1.0}]
set inp_lower [expr {$x2 - 1.0}]
set inm_upper [expr {$x2 + 1.0}]
set inm_lower [expr {$x1 - 1.0}]

via via1 $inp_upper [expr {$y2 - $pad_y}] 0.2
via via1 $inp_lower [expr {$y1 + $pad_y}] 0.2
rect m2 [expr {$inp_upper - 0.2}] $y_inp [expr {$inp_upper + 0.2}] [expr {$y2 - $pad_y}]
rect m2 [expr {$inp_lower - 0.2}] [expr {$y1 + $pad_y}] [expr {$inp_lower + 0.2}] $y_inp
rect m2 [expr {$inp_upper - 0.2}] [expr {$y_inp - 0.2}] [expr {$inp_lower + 0.2}] [expr {$y_inp + 0.2}]

foreach {x y} [list $inm_upper [expr {$y2 - $pad_y}] $inm_lower [expr {$y1 + $pad_y}]] {
    via via1 $x $y 0.2
    via via2 $x $y 0.25
}
rect m3 [expr {$inm_upper - 0.25}] $y_inm [expr {$inm_upper + 0.25}] [expr {$y2 - $pad_y + 0.25}]
rect m3 [expr {$inm_lower - 0.25}] [expr {$y1 + $pad_y - 0.25}] [expr {$inm_lower + 0.25}] $y_inm
rect m3 [expr {$inm_lower - 0.25}] [expr {$y_inm - 0.25}] [expr {$inm_upper + 0.25}] [expr {$y_inm + 0.25}]

# ---- Ports ----
port_label inp met2 -0.2 [expr {$y_inp - 0.2}] 0.2 [expr {$y_inp + 0.2}]
port_label inm met3 [expr {$x2 - 0.25}] [expr {$y_inm - 0.25}] [expr {$x2 + 0.25}] [expr {$y_inm + 0.25}]
port_label dp  met3 [expr {$dp_x - 0.25}] -0.25 [expr {$dp_x + 0.25}] 0.25
port_label dm  met3 [expr {$dm_x - 0.25}] -0.25 [expr {$dm_x + 0.25}] 0.25
port_label ns  met3 [expr {$ns_x - 0.25}] -0.25 [expr {$ns_x + 0.25}] 0.25
port_label vss met1 [expr {-$ring_x - $ring_w}] -0.25 [expr {-$ring_x}] 0.25

# ---- Output ----
select top cell
gds write ota_inpair.gds
quit -noprompt
