# ------------------------------------------------------------------------------------------------
# ptrim_res.tcl
# Tapped section of R1, one row of graded res_xhigh_po segments
# ------------------------------------------------------------------------------------------------

# Units in um, Magic's internal grid is 5 nm
units internal
snap internal
load ptrim_res
proc internal {um} { return [expr {round($um * 200.0)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}
proc via {x y} {
    set x [internal $x]
    set y [internal $y]
    box values [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    sky130::via1_draw
}

# Devices and lengths from the schematic: offset piece, then segments S1 to S63
set lengths {}
set file [open ../../cells/ptrim_res.spice]
foreach line [split [read $file] \n] {
    if {[regexp {^XRoff r1t t0 vss sky130_fd_pr__res_xhigh_po w=1.41 l=(\S+)} $line -> l]} {
        set offset_length $l
    } elseif {[regexp {^XS(\d+) t(\d+) t(\d+) vss sky130_fd_pr__res_xhigh_po w=1.41 l=(\S+)} \
                   $line -> k low high l]} {
        if {$k != [llength $lengths] + 1 || $low != $k - 1 || $high != $k} {
            error "segment XS$k out of order"
        }
        lappend lengths $l
    }
}
close $file
set segments [llength $lengths]
if {$segments != 63 || ![info exists offset_length]} {
    error "schematic holds $segments segments"
}

# Row: a dummy, S1 to S63, a dummy. Each dummy has the length of its neighbour.
set row [concat [lindex $lengths 0] $lengths [lindex $lengths end]]
set units [llength $row]

# Unit and array as the generator draws them, from the ring's centre lines
set width      1.41
set pitch      1.89
set first_x    1.27
set head       2.16
set body_y     2.725
set m1_side    0.05
set m1_inset   0.025
set m1_end     0.03

# Offset piece over the row, the generator's 0.52 um end-to-end space from the tallest high head
set gap        0.52
proc drawn {l} { return [expr {$l - 0.16}] }
set tallest 0
foreach l $row { set tallest [expr {max($tallest, [drawn $l])}] }
set offset_y1  [expr {$body_y + $tallest + $head + $gap}]
set offset_y2  [expr {$offset_y1 + $width}]

# Generator length that leaves the offset piece's band above the row
set array_length [expr {$offset_y2 - $body_y - $head + 0.16}]
set array_length [expr {ceil($array_length * 100.0 - 1e-6) / 100.0}]
set array_top    [expr {$body_y + [drawn $array_length]}]

# Units from the kit's generator, one guard ring tied to vss on metal1 at both sides
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 units \
    w $width l $array_length nx $units guard 1 viagl 100 viagr 100
flatten -doinplace units
select clear
set ring_right [expr {($units - 1) * $pitch + $width + 2 * 0.48 + 0.17}]
set ring_top   [expr {$array_top + $head + 0.48 + 0.085}]

# Each unit cut to its length: the body cut back and the high head redrawn lower, mcon, metal1
# and head in the generator's order (Magic's move leaves a stacked contact's copy behind)
proc unit_x {i} { return [expr {$::first_x + $i * $::pitch}] }
set top {}
for {set i 0} {$i < $units} {incr i} {
    set x [unit_x $i]
    set target [expr {$body_y + [drawn [lindex $row $i]]}]
    set shift [internal [expr {$array_top - $target}]]
    lappend top $target
    if {$shift == 0} { continue }
    box values [internal [expr {$x - 0.9}]] [internal $target] \
        [internal [expr {$x + 0.9}]] [internal $array_top]
    erase xpolyres
    set window [list [internal [expr {$x - 0.9}]] [internal $array_top] \
                    [internal [expr {$x + 0.9}]] [internal [expr {$array_top + $head + 0.1}]]]
    set shapes {}
    foreach layer {viali metal1 xpolycontact} {
        box values {*}$window
        select area $layer
        lassign [select bbox] x1 y1 x2 y2
        select clear
        lappend shapes $layer [list $x1 [expr {$y1 - $shift}] $x2 [expr {$y2 - $shift}]]
    }
    box values {*}$window
    foreach {layer shape} $shapes { erase $layer }
    foreach {layer shape} $shapes {
        box values {*}$shape
        paint $layer
    }
}

# Each body checked against its length
for {set i 0} {$i < $units} {incr i} {
    set x [unit_x $i]
    box values [internal [expr {$x - 0.9}]] [internal [expr {$body_y - 0.1}]] \
        [internal [expr {$x + 0.9}]] [internal [expr {$array_top + 0.1}]]
    select area xpolyres
    lassign [select bbox] x1 y1 x2 y2
    select clear
    if {$y2 - $y1 != [internal [drawn [lindex $row $i]]] || $x2 - $x1 != [internal $width]} {
        error "unit $i drawn [expr {($y2 - $y1) / 200.0}] um long"
    }
}

# Offset piece over S1 to S7, its low end over S1
set offset_drawn [expr {[drawn $offset_length] + 2 * $head}]
set offset_x1    [expr {[unit_x 1] - $head / 2}]
set offset_x2    [expr {$offset_x1 + $offset_drawn}]
if {$offset_x2 + 0.48 + 0.085 > $ring_right} { error "offset piece longer than the row" }
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 offset \
    w $width l $offset_length nx 1 guard 0
select cell offset
rotate 90
lassign [select bbox] x1 y1 x2 y2
move e [expr {[internal $offset_x1] - $x1}]
move n [expr {[internal $offset_y1] - $y1}]
lassign [select bbox] x1 y1 x2 y2
if {$x2 - $x1 != [internal $offset_drawn] || $y2 - $y1 != [internal $width]} {
    error "offset piece drawn as [expr {($x2 - $x1) / 200.0}] by [expr {($y2 - $y1) / 200.0}] um"
}
flatten -doinplace offset
select clear

# Heads' metal1, low and high ends of unit i
proc head_low {i} {
    set x [unit_x $i]
    return [list [expr {$x - $::width / 2 + $::m1_side}] [expr {$::body_y - $::head + $::m1_end}] \
                [expr {$x + $::width / 2 - $::m1_side}] [expr {$::body_y - $::m1_inset}]]
}
proc head_high {i} {
    set x [unit_x $i]
    set y [lindex $::top $i]
    return [list [expr {$x - $::width / 2 + $::m1_side}] [expr {$y + $::m1_inset}] \
                [expr {$x + $::width / 2 - $::m1_side}] [expr {$y + $::head - $::m1_end}]]
}

# Strap between the heads of units i and i + 1
proc strap {side i} {
    lassign [head_$side $i] x1 y1 - y2
    lassign [head_$side [expr {$i + 1}]] - v1 x2 v2
    set y1 [expr {max($y1, $v1)}]
    set y2 [expr {min($y2, $v2)}]
    rect metal1 $x1 $y1 $x2 $y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Port on metal2, from a via at x y out past the ring
set reach 1.0
set track 0.4
proc port_out {net x y side} {
    via $x $y
    set h [expr {$::track / 2}]
    if {$side eq "high"} {
        set end [expr {$::ring_top + $::reach}]
        rect metal2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] $end
        dict set ::pins $net [list [expr {$x - $h}] [expr {$end - $::track}] [expr {$x + $h}] $end]
    } else {
        set end [expr {-$::reach}]
        rect metal2 [expr {$x - $h}] $end [expr {$x + $h}] [expr {$y + $h}]
        dict set ::pins $net [list [expr {$x - $h}] $end [expr {$x + $h}] [expr {$end + $::track}]]
    }
}
set pins {}

# Series string: S(k) joins S(k + 1) at the low heads for odd k, at the high heads for even k
for {set k 1} {$k < $segments} {incr k} {
    set side [expr {$k % 2 ? "low" : "high"}]
    lassign [strap $side $k] x y
    port_out t$k $x $y $side
}

# t0: S1's high head to the offset piece's low end
lassign [head_high 1] - - - y1
set x [unit_x 1]
rect metal1 [expr {$x - 0.35}] $y1 [expr {$x + 0.35}] [expr {$offset_y1 + 0.4}]
port_out t0 $x [expr {($offset_y1 + $offset_y2) / 2}] high

# r1t at the offset piece's high end, t63 at S63's low head
port_out r1t [expr {$offset_x2 - 0.6}] [expr {($offset_y1 + $offset_y2) / 2}] high
lassign [head_low $segments] x1 y1 x2 y2
port_out t63 [unit_x $segments] [expr {($y1 + $y2) / 2}] low

# End dummies shorted to the guard ring
foreach x [list 0 $ring_right] i [list 0 [expr {$units - 1}]] {
    foreach side {low high} {
        lassign [head_$side $i] - y1 - y2
        set head_x [unit_x $i]
        rect metal1 [expr {min($x, $head_x) - 0.115}] $y1 [expr {max($x, $head_x) + 0.115}] $y2
    }
}

# vss out of the ring's left side, from the strap of the left dummy's high head
lassign [head_high 0] - y1 - y2
set y [expr {($y1 + $y2) / 2}]
via 0.4 $y
rect metal2 [expr {-$reach}] [expr {$y - $track / 2}] 0.5 [expr {$y + $track / 2}]
dict set pins vss [list [expr {-$reach}] [expr {$y - $track / 2}] [expr {-$reach + $track}] \
                       [expr {$y + $track / 2}]]

# Port labels on metal2, in the schematic's order
set order r1t
for {set k 0} {$k <= $segments} {incr k} { lappend order t$k }
lappend order vss
foreach net $order {
    lassign [dict get $pins $net] x1 y1 x2 y2
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $net c metal2
    port make
}

select top cell
gds write ptrim_res.gds
quit -noprompt
