# ------------------------------------------------------------------------------------------------
# vref_res.tcl
# Core resistor array, interleaved res_xhigh_po units in common centroid
# ------------------------------------------------------------------------------------------------

# Units in um, Magic's internal grid is 5 nm
units internal
snap internal
load vref_res
proc internal {um} { return [expr {round($um * 200.0)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

# Unit and array
set width      1.41
set length     67.7
set pitch      1.89
set first_x    1.27
set head_low   {0.595 2.7}
set head_high  {70.29 72.395}

# One unit a character, left to right: 1 = R1, a = R3a, b = R3b, 4 = R4, d = dummy.
# Each string's units sum to the centre unit's position, so every centroid is the array's.
set pattern [join {
    dbaba4baba1ba4bababa4baba1ba4bababa4ba1b
    aba4bababa4ba1baba4bababa4baba1ba4baba4a
    4bab1abab4ababab4abab1ab4ababab4abab1ab4
    ababab4ab1abab4ababab4ab1abab4ababd
} ""]
set units [string length $pattern]
set centre [expr {($units - 1) / 2.0}]
foreach string {1 a b 4} count {10 61 61 21} {
    set sum 0
    set found 0
    for {set i 0} {$i < $units} {incr i} {
        if {[string index $pattern $i] eq $string} { incr sum $i; incr found }
    }
    if {$found != $count || $sum != $centre * $count} {
        error "string $string: $found units, centroid off the centre"
    }
}

# Strings, their end nets and track heights
set start      {1 b    a a    b b    4 vref}
set finish     {1 c    a vss  b vss  4 vss}
set inner_low  {1 -1.0 a -1.8 b -2.6 4 -3.4}
set inner_high {1 74.0 a 74.8 b 75.6 4 76.4}
set port_low   {a -4.2 b -5.0 c -5.8 vref -6.6}
set port_high  {vss 77.2}
set track      0.4
set via        0.26

# Units from the kit's generator, one guard ring tied to vss on metal1 at both sides
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 units \
    w $width l $length nx $units guard 1 viagl 100 viagr 100
set ring_right [expr {($units - 1) * $pitch + $width + 2 * 0.48 + 0.17}]

# Wiring helpers
proc unit_x {i} { return [expr {$::first_x + $i * $::pitch}] }
proc drop {i side y} {
    set x [unit_x $i]
    set h [expr {$::track / 2}]
    set v [expr {$::via / 2}]
    if {$side eq "low"} {
        rect metal1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] 1.0
    } else {
        rect metal1 [expr {$x - $h}] 72.0 [expr {$x + $h}] [expr {$y + $h}]
    }
    rect via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
}
proc run {x1 x2 y} {
    set h [expr {$::track / 2}]
    rect metal2 [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

# Port tracks across the whole array
set left  [expr {-$track / 2}]
set right [expr {$ring_right + $track / 2}]
foreach {net y} [concat $port_low $port_high] {
    run 0 $ring_right $y
    set port_y($net) $y
}

# Series strings, turning at alternate ends
foreach string {1 a b 4} {
    set members {}
    for {set i 0} {$i < $units} {incr i} {
        if {[string index $pattern $i] eq $string} { lappend members $i }
    }
    set last [expr {[llength $members] - 1}]
    drop [lindex $members 0] low $port_y([dict get $start $string])
    for {set k 0} {$k < $last} {incr k} {
        set i [lindex $members $k]
        set j [lindex $members [expr {$k + 1}]]
        if {$k % 2 == 0} { set side high } else { set side low }
        set y [dict get [set inner_$side] $string]
        drop $i $side $y
        drop $j $side $y
        run [unit_x $i] [unit_x $j] $y
    }
    if {$last % 2 == 0} { set side high } else { set side low }
    set net [dict get $finish $string]
    if {[lsearch [set port_$side] $net] < 0} { error "no $side track for $net" }
    drop [lindex $members end] $side $port_y($net)
}

# Dummies shorted to the guard ring
foreach x [list 0 $ring_right] i [list 0 [expr {$units - 1}]] {
    set head_x [unit_x $i]
    foreach head [list $head_low $head_high] {
        lassign $head y1 y2
        rect metal1 [expr {min($x, $head_x) - 0.115}] $y1 [expr {max($x, $head_x) + 0.115}] $y2
    }
}

# Guard ring up to the vss track
foreach x [list 0 $ring_right] {
    set h [expr {$track / 2}]
    set v [expr {$via / 2}]
    set y $port_y(vss)
    rect metal1 [expr {$x - $h}] [lindex $head_high 0] [expr {$x + $h}] [expr {$y + $h}]
    rect via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
}

# Port labels on metal2
foreach net {a b c vref vss} {
    set y $port_y($net)
    box values [internal $left] [internal [expr {$y - 0.2}]] \
        [internal 2.0] [internal [expr {$y + 0.2}]]
    label $net c metal2
    port make
}

select top cell
gds write vref_res.gds
quit -noprompt
