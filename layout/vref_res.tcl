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

# Strings, each a character in the row (d for a dummy): units, net at the first and last end
set strings {
    1   9   r1t   c
    a   58  a     vss
    b   58  b     vss
    4   20  vref  vss
}
set ports {a b c r1t vref vss}

# Unit and array
set width      1.41
set length     67.7
set pitch      1.89
set first_x    1.27
set head_low   {0.595 2.7}
set head_high  {70.29 72.395}

# Moments of each string about the row's centre, in half pitches
proc moments {pattern keys} {
    set last [expr {[string length $pattern] - 1}]
    foreach key $keys { set moment($key) 0 }
    for {set i 0} {$i <= $last} {incr i} {
        set key [string index $pattern $i]
        if {[info exists moment($key)]} { incr moment($key) [expr {2 * $i - $last}] }
    }
    return [array get moment]
}

# One unit of string high one place left and one of string low one place right, either as
# neighbours or through a third string, as near the centre as the row allows
proc shift {pattern high low keys} {
    set last [expr {[string length $pattern] - 1}]
    set centre [expr {$last / 2.0}]
    set best ""
    set reach $last
    for {set i 1} {$i < $last - 1} {incr i} {
        if {[string range $pattern $i [expr {$i + 1}]] eq "$low$high"} {
            set distance [expr {abs($i + 0.5 - $centre)}]
            if {$distance < $reach} { set reach $distance; set best [list $i] }
        }
    }
    foreach via $keys {
        if {$via eq $high || $via eq $low} { continue }
        for {set i 1} {$i < $last - 1} {incr i} {
            if {[string range $pattern $i [expr {$i + 1}]] ne "$via$high"} { continue }
            for {set j 1} {$j < $last - 1} {incr j} {
                if {abs($j - $i) < 2} { continue }
                if {[string range $pattern $j [expr {$j + 1}]] ne "$low$via"} { continue }
                set distance [expr {max(abs($i + 0.5 - $centre), abs($j + 0.5 - $centre))}]
                if {$distance < $reach} { set reach $distance; set best [list $i $j] }
            }
        }
    }
    if {$best eq ""} { error "no swap moves string $high left and string $low right" }
    foreach i $best {
        set pair [string range $pattern $i [expr {$i + 1}]]
        set pattern [string replace $pattern $i [expr {$i + 1}] [string reverse $pair]]
    }
    return $pattern
}

# Row of units, one character each, a dummy d at both ends. Each string's units are spread
# evenly over the left half and mirrored into the right, so every even string centres exactly.
# The middle units of odd strings sit at the centre, the shortest string innermost, and swaps of
# neighbouring units near the centre take out the moments they leave. An odd string cannot
# centre on the gap between two units, so a row of even length with an odd string gets a
# dummy at its centre.
proc interleave {strings} {
    set keys {}
    set interior 0
    set odd {}
    foreach {key units from to} $strings {
        lappend keys $key
        set count($key) $units
        incr interior $units
        if {$units % 2} { lappend odd [list $units $key] }
    }
    set middle ""
    if {[llength $odd] && $interior % 2 == 0} {
        set middle d
        incr interior
    }

    # Left half
    set half {}
    foreach key $keys {
        for {set j 0} {$j < $count($key) / 2} {incr j} {
            lappend half [list [expr {($j + 0.5) * $interior / $count($key)}] $key]
        }
    }
    set left ""
    foreach unit [lsort -real -index 0 $half] { append left [lindex $unit 1] }

    # Centre
    set side 0
    foreach unit [lsort -integer -index 0 $odd] {
        set key [lindex $unit 1]
        if {$middle eq ""} {
            set middle $key
        } elseif {$side} {
            set middle "$middle$key"
        } else {
            set middle "$key$middle"
        }
        set side [expr {!$side}]
    }
    set pattern "d$left$middle[string reverse $left]d"

    # Balance the middle units
    for {set pass 0} {$pass <= [llength $odd]} {incr pass} {
        set moment [moments $pattern $keys]
        set high ""
        set low ""
        foreach {key value} $moment {
            if {$value > 0 && ($high eq "" || $value > [dict get $moment $high])} { set high $key }
            if {$value < 0 && ($low eq "" || $value < [dict get $moment $low])} { set low $key }
        }
        if {$high eq ""} { return $pattern }
        set pattern [shift $pattern $high $low $keys]
    }
    error "strings still off the centre after $pass swaps"
}

# Pattern and its check: every string's units, and its centroid on the row's centre
set pattern [interleave $strings]
set units [string length $pattern]
set moment [moments $pattern [lmap {key count from to} $strings {set key}]]
foreach {string count from to} $strings {
    set found [regexp -all $string $pattern]
    if {$found != $count || [dict get $moment $string] != 0} {
        error "string $string: $found of $count units, moment [dict get $moment $string]"
    }
}
if {[string index $pattern 0] ne "d" || [string index $pattern end] ne "d"} {
    error "no dummy at an end of the row"
}
puts "vref_res pattern, $units units: $pattern"

# Tracks: one inner pair a string, then the ports' tracks outward. Every string starts at the
# low heads and turns at alternate ends, so an odd string ends at the high heads.
set track      0.4
set via        0.26
set spacing    0.8
set inner_low  {}
set inner_high {}
set y_low      -1.0
set y_high     74.0
foreach {string count from to} $strings {
    dict set inner_low $string $y_low
    dict set inner_high $string $y_high
    set y_low [expr {$y_low - $spacing}]
    set y_high [expr {$y_high + $spacing}]
    set need(low,$from) 1
    set need([expr {$count % 2 ? "high" : "low"}],$to) 1
}

# Inner dummies are tied to vss at both ends, the end dummies through the guard ring
if {[regexp -all d $pattern] > 2} {
    set need(low,vss) 1
    set need(high,vss) 1
}
if {![info exists need(low,vss)] && ![info exists need(high,vss)]} { set need(high,vss) 1 }
set port_low   {}
set port_high  {}
foreach net $ports {
    if {[info exists need(low,$net)]} {
        dict set port_low $net $y_low
        set y_low [expr {$y_low - $spacing}]
    }
    if {[info exists need(high,$net)]} {
        dict set port_high $net $y_high
        set y_high [expr {$y_high + $spacing}]
    }
}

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
foreach side {low high} {
    foreach {net y} [set port_$side] {
        run 0 $ring_right $y
    }
}

# Series strings, turning at alternate ends
foreach {string count from to} $strings {
    set members {}
    for {set i 0} {$i < $units} {incr i} {
        if {[string index $pattern $i] eq $string} { lappend members $i }
    }
    set last [expr {[llength $members] - 1}]
    drop [lindex $members 0] low [dict get $port_low $from]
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
    drop [lindex $members end] $side [dict get [set port_$side] $to]
}

# Inner dummies to the vss tracks
for {set i 1} {$i < $units - 1} {incr i} {
    if {[string index $pattern $i] ne "d"} { continue }
    drop $i low [dict get $port_low vss]
    drop $i high [dict get $port_high vss]
}

# End dummies shorted to the guard ring
foreach x [list 0 $ring_right] i [list 0 [expr {$units - 1}]] {
    set head_x [unit_x $i]
    foreach head [list $head_low $head_high] {
        lassign $head y1 y2
        rect metal1 [expr {min($x, $head_x) - 0.115}] $y1 [expr {max($x, $head_x) + 0.115}] $y2
    }
}

# Guard ring to the vss tracks
set h [expr {$track / 2}]
set v [expr {$via / 2}]
foreach x [list 0 $ring_right] {
    if {[dict exists $port_high vss]} {
        set y [dict get $port_high vss]
        rect metal1 [expr {$x - $h}] [lindex $head_high 0] [expr {$x + $h}] [expr {$y + $h}]
        rect via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }
    if {[dict exists $port_low vss]} {
        set y [dict get $port_low vss]
        rect metal1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [lindex $head_low 1]
        rect via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }
}

# Port labels on metal2, one a port, low tracks first
foreach net $ports {
    if {[dict exists $port_low $net]} {
        set y [dict get $port_low $net]
    } else {
        set y [dict get $port_high $net]
    }
    box values [internal $left] [internal [expr {$y - 0.2}]] \
        [internal 2.0] [internal [expr {$y + 0.2}]]
    label $net c metal2
    port make
}

select top cell
gds write vref_res.gds
quit -noprompt
