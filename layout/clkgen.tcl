source [file join [file dirname [info script]] draw.tcl]

# sizes from the schematic; a wide device is split into fingers of at most 4 um (pmos) or 2.5 um (nmos)
set sizes {}
set file [open [file join [file dirname [info script]] .. ip clkgen.spice]]
foreach line [split [read $file] "\n"] {
    if {[regexp {^(x\w+) .* sky130_fd_pr__(\w+) w=([0-9.]+) l=([0-9.]+)} $line -> name model width length]} {
        set count [expr {int(ceil($width / ([is_pmos $model] ? 4.0 : 2.5) - 1e-9))}]
        dict set sizes $name [list $model $width $length $count]
    }
}
close $file

# heights in the upper half; phase 2 is drawn mirrored below the shared vss rail at y = 0
set nmos_top 3.2
set nmos_pad 3.54
set pmos_pad 7.14
set pmos_bottom 7.48
set vdd_rail 12.08

proc track {k} {
    global nmos_pad
    return [expr {$nmos_pad + 0.6 * $k}]
}

# drawing in the current phase's half
set flip 1
proc mirrored {y} {
    global flip
    return [expr {$flip * $y}]
}
proc horizontal {layer y x1 x2 width} { hwire $layer [mirrored $y] $x1 $x2 $width }
proc vertical {layer x y1 y2 width} { vwire $layer $x [mirrored $y1] [mirrored $y2] $width }
proc patch {layer x1 y1 x2 y2} { rect $layer $x1 [mirrored $y1] $x2 [mirrored $y2] }
proc vias {from to x y} { stack $from $to $x [mirrored $y] }

# device names of a phase: @ is the phase, % the clock buffer's letter
proc named {pattern n} {
    return [string map [list @ $n % [lindex {b d} [expr {$n - 1}]]] $pattern]
}

proc half_pitch {name} {
    return [expr {[finger_pitch [gate_length $name] 1] / 2.0}]
}

proc step {name} {
    return [expr {[finger_pitch [gate_length $name] 1] + 0.56}]
}

proc finger_y {name} {
    global nmos_top pmos_bottom
    set finger [finger_width $name]
    if {$finger * [fingers $name] != [lindex [size $name] 0]} {
        error "$name does not split into equal fingers"
    }
    return [expr {[is_pmos [device_model $name]] ? $pmos_bottom + $finger / 2.0 : $nmos_top - $finger / 2.0}]
}

# fingers from x0, every other one mirrored so that drains face drains;
# returns the x of the source strips, of the drain strips and of the gates
proc device {name x0} {
    set half [half_pitch $name]
    set sources {}
    set drains {}
    set gates {}
    for {set i 0} {$i < [fingers $name]} {incr i} {
        set x [expr {$x0 + $i * [step $name]}]
        place_device [device_model $name] [finger_width $name] [gate_length $name] 1 $x [mirrored [finger_y $name]] topc 0 botc 0
        set side [expr {$i % 2 ? -1 : 1}]
        lappend sources [expr {$x - $side * $half}]
        lappend drains [expr {$x + $side * $half}]
        lappend gates $x
    }
    return [list $sources $drains $gates]
}

proc to_rail {name xs} {
    global vdd_rail
    set rail [expr {[is_pmos [device_model $name]] ? $vdd_rail : 0}]
    foreach x $xs {
        vertical metal1 $x [finger_y $name] $rail 0.23
    }
}

# strips into the channel, joined at the height of the gate contacts
proc to_channel {name xs} {
    global nmos_pad pmos_pad
    set pad [expr {[is_pmos [device_model $name]] ? $pmos_pad : $nmos_pad}]
    foreach x $xs {
        vertical metal1 $x [finger_y $name] $pad 0.23
    }
    horizontal metal1 $pad [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.23
}

# poly bar along the channel side of the gates, with a contact at x
proc gate_bar {name gates x} {
    global nmos_top pmos_bottom nmos_pad pmos_pad
    set half [expr {[gate_length $name] / 2.0}]
    set x1 [expr {min($x - 0.165, [lindex $gates 0] - $half)}]
    set x2 [expr {max($x + 0.165, [lindex $gates end] + $half)}]
    if {[is_pmos [device_model $name]]} {
        patch poly $x1 [expr {$pmos_bottom - 0.45}] $x2 [expr {$pmos_bottom - 0.1}]
        set y $pmos_pad
    } else {
        patch poly $x1 [expr {$nmos_top + 0.1}] $x2 [expr {$nmos_top + 0.45}]
        set y $nmos_pad
    }
    patch poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    patch locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    patch polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    patch viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    patch metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# columns from the clock input to the outputs, pmos over nmos
set columns {
    {xclk%p xclk%n} {xnor@pa xnor@na} {xnor@pb xnor@nb}
    {xgap@ap xgap@an} {xgap@bp xgap@bn} {xgap@cp xgap@cn} {xgap@dp xgap@dn}
    {xe@tp xe@tn} {xe@ap xe@an} {xe@cp xe@cn} {xe@bp xe@bn}
    {xw@ap xw@an} {xw@bp xw@bn}
    {xl@tp xl@tn} {xl@ap xl@an} {xl@cp xl@cn} {xl@bp xl@bn}
}
set ties {7 13}

# both phases share the columns' places, set by the wider of the two
set right 1.25
set starts {}
foreach column $columns {
    set count 1
    foreach pattern $column {
        foreach n {1 2} {
            set count [expr {max($count, [fingers [named $pattern $n]])}]
        }
    }
    set name [named [lindex $column 0] 1]
    set x0 [ongrid [expr {$right + max(1.05, 0.56 + [half_pitch $name])}]]
    lappend starts $x0
    set right [expr {$x0 + ($count - 1) * [step $name] + [half_pitch $name]}]
    if {[llength $starts] - 1 in $ties} {
        set right [expr {$right + 0.5}]
    }
}
set edge [ongrid [expr {$right + 0.8}]]

proc start {c} {
    global starts
    return [lindex $starts $c]
}
proc gate_x {c} {
    return [expr {[start $c] - 0.35}]
}
proc drain_x {c} {
    global columns
    return [expr {[start $c] + [half_pitch [named [lindex $columns $c 0] 1]]}]
}

# a column's drain to the next column's gate
proc next_to {from to} {
    global nmos_pad
    horizontal metal1 $nmos_pad [drain_x $from] [gate_x $to] 0.23
}

# a metal2 track through the channel, with a via at each x
proc link {k args} {
    foreach x $args {
        vias 1 2 $x [track $k]
    }
    horizontal metal2 [track $k] [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args] 0.26
}

proc out {k x net} {
    global edge
    link $k $x
    horizontal metal2 [track $k] $x $edge 0.26
    label_port $net metal2 [expr {$edge - 0.15}] [mirrored [track $k]]
}

proc inverter {pmos nmos c {pmos_rail 1}} {
    global nmos_pad pmos_pad
    lassign [device $pmos [start $c]] sources drains gates
    if {$pmos_rail} {
        to_rail $pmos $sources
    }
    to_channel $pmos $drains
    gate_bar $pmos $gates [gate_x $c]
    lassign [device $nmos [start $c]] sources drains gates
    to_rail $nmos $sources
    to_channel $nmos $drains
    gate_bar $nmos $gates [gate_x $c]
    vertical metal1 [gate_x $c] $nmos_pad $pmos_pad 0.23
    vertical metal1 [drain_x $c] $nmos_pad $pmos_pad 0.23
}

# mid height of the shorter of two fingers in one row
proc shared_y {first second} {
    set a [finger_y $first]
    set b [finger_y $second]
    return [expr {[is_pmos [device_model $first]] ? min($a, $b) : max($a, $b)}]
}

# an always-on pair beside the column before, whose drains are its left strips.
# both gates reach the far rail in metal3; the nmos gate's contact sits right of the drain,
# so that the two metal3 wires do not meet.
proc tie {pmos nmos c pmos_before nmos_before} {
    global nmos_pad pmos_pad vdd_rail
    set left [expr {[start $c] - [half_pitch $pmos]}]
    lassign [device $pmos [start $c]] sources drains gates
    to_channel $pmos $drains
    gate_bar $pmos $gates [gate_x $c]
    vias 1 3 [gate_x $c] $pmos_pad
    vias 1 3 [gate_x $c] 0
    vertical metal3 [gate_x $c] 0 $pmos_pad 0.3
    horizontal metal1 [shared_y $pmos $pmos_before] [drain_x [expr {$c - 1}]] $left 0.23

    lassign [device $nmos [start $c]] sources drains gates
    to_channel $nmos $drains
    set pad [expr {[start $c] + 0.72}]
    gate_bar $nmos $gates $pad
    vias 1 3 $pad $nmos_pad
    vias 1 3 $pad $vdd_rail
    vertical metal3 $pad $nmos_pad $vdd_rail 0.3
    horizontal metal1 [shared_y $nmos $nmos_before] [drain_x [expr {$c - 1}]] $left 0.23
    vertical metal1 [drain_x $c] $nmos_pad $pmos_pad 0.23
}

# one phase: its half of the nor latch, the gap delay, the early and late splitters
proc phase {n} {
    global flip columns nmos_pad pmos_pad
    set flip [expr {$n == 1 ? 1 : -1}]
    foreach column $columns {
        lappend pmos [named [lindex $column 0] $n]
        lappend nmos [named [lindex $column 1] $n]
    }

    inverter [lindex $pmos 0] [lindex $nmos 0] 0

    # nor: the clock's pmos at vdd, the nmos drains joined in metal2 across the row
    lassign [device [lindex $pmos 1] [start 1]] sources drains gates
    to_rail [lindex $pmos 1] $sources
    gate_bar [lindex $pmos 1] $gates [gate_x 1]
    horizontal metal1 [finger_y [lindex $pmos 1]] [lindex $drains 0] [expr {[start 2] - [half_pitch [lindex $pmos 2]]}] 0.23
    lassign [device [lindex $nmos 1] [start 1]] sources drains gates
    to_rail [lindex $nmos 1] $sources
    gate_bar [lindex $nmos 1] $gates [gate_x 1]
    vertical metal1 [gate_x 1] $nmos_pad $pmos_pad 0.23
    set y [finger_y [lindex $nmos 1]]
    vias 1 2 [lindex $drains 0] $y
    vias 1 2 [drain_x 2] $y
    horizontal metal2 $y [lindex $drains 0] [drain_x 2] 0.26
    next_to 0 1
    inverter [lindex $pmos 2] [lindex $nmos 2] 2 0

    # gap delay
    foreach c {3 4 5 6} {
        inverter [lindex $pmos $c] [lindex $nmos $c] $c
        next_to [expr {$c - 1}] $c
    }

    # early phase and complement
    tie [lindex $pmos 7] [lindex $nmos 7] 7 [lindex $pmos 6] [lindex $nmos 6]
    foreach c {8 9 10 11 12} {
        inverter [lindex $pmos $c] [lindex $nmos $c] $c
    }
    link 2 [drain_x 6] [gate_x 8] [gate_x 11]
    link 3 [drain_x 7] [gate_x 9]
    link 4 [drain_x 8] [gate_x 10]
    out 3 [drain_x 9] p${n}eb
    out 4 [drain_x 10] p${n}e

    # early to late, late phase and complement
    next_to 11 12
    tie [lindex $pmos 13] [lindex $nmos 13] 13 [lindex $pmos 12] [lindex $nmos 12]
    foreach c {14 15 16} {
        inverter [lindex $pmos $c] [lindex $nmos $c] $c
    }
    link 2 [drain_x 12] [gate_x 14]
    link 1 [drain_x 13] [gate_x 15]
    link 2 [drain_x 14] [gate_x 16]
    out 1 [drain_x 15] p${n}b
    out 5 [drain_x 16] p$n
}

load clkgen
phase 1
phase 2

# feedback: each late phase back to the other phase's nor, crossing the middle in metal3.
# p1 crosses 0.7 um right of p2 and its track is as much shorter, so both carry equal wire.
set flip 1
set cross [expr {[gate_x 2] + 0.7}]
hwire metal2 [track 5] $cross [drain_x 16] 0.26
vias 2 3 $cross [track 5]
vwire metal3 $cross [track 5] [expr {-[track 1]}] 0.3
vias 2 3 $cross [expr {-[track 1]}]
hwire metal2 [expr {-[track 1]}] [gate_x 2] $cross 0.26
vias 1 2 [gate_x 2] [expr {-[track 1]}]
hwire metal2 [expr {-[track 5]}] [gate_x 2] [drain_x 16] 0.26
vias 2 3 [gate_x 2] [expr {-[track 5]}]
vwire metal3 [gate_x 2] [expr {-[track 5]}] [track 1] 0.3
vias 1 3 [gate_x 2] [track 1]

# clock input, and clkb down to the phase 2 buffer
hwire metal1 $nmos_pad 0 [gate_x 0] 0.23
label_port clk metal1 0.1 $nmos_pad
vias 1 2 [drain_x 0] [track 1]
vwire metal2 [drain_x 0] [track 1] [expr {-[track 1]}] 0.26
hwire metal2 [expr {-[track 1]}] [gate_x 0] [drain_x 0] 0.26
vias 1 2 [gate_x 0] [expr {-[track 1]}]

# rails with their taps, the n-wells, and a metal2 strap between the vdd rails
ring p 0.3 0 [expr {$edge - 0.3}] 0
hwire metal1 0 0 $edge 0.6
foreach y [list $vdd_rail [expr {-$vdd_rail}]] sign {1 -1} {
    ring n 0.4 $y [expr {$edge - 0.4}] $y
    hwire metal1 $y 0 $edge 0.6
    rect nwell 0 [expr {$sign * ($pmos_bottom - 0.6)}] $edge [expr {$y + $sign * 0.4}]
    via 1 0.6 $y
}
vwire metal2 0.6 [expr {-$vdd_rail}] $vdd_rail 0.4
label_port vdd metal1 0.1 $vdd_rail
label_port vss metal1 0.1 0

write_cell clkgen build/layout
select top cell
set bounds [box values]
puts "clkgen [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] x [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}] um"
quit -noprompt
