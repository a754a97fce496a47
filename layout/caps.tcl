# placement tables, north row first: A and B are units of CA and CB, 1 to 4 of C1 to C4
set int1_table {
    {1 A A 1 A 1 A 1 A A 1}
    {A 3 A A 3 3 3 A A 3 A}
    {A 3 A A 3 3 3 A A 3 A}
    {1 A A 1 A 1 A 1 A A 1}
}
set int2_table {
    {B 2 2 B 2 2 B}
    {4 2 4 4 2 2 4}
    {B 4 4 B 4 4 B}
    {4 2 4 4 2 4 4}
    {B 2 2 B 2 2 B}
}
set prefix {A ca B cb 1 c1 2 c2 3 c3 4 c4}

source [file join [file dirname [info script]] draw.tcl]

# a 7 x 7 um unit turned so that its bottom-plate contact strip lies along its south edge
set unit_w 7.4
set unit_h 8.86
set pitch_x [expr {$unit_w + 3.2}]
set pitch_y [expr {$unit_h + 4.0}]
set patch_y 5.16

proc place_unit {x y} {
    global generated
    incr generated
    set name "c$generated"
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 7 l 7
    select cell $name
    rotate 90
    move to [units_of $x]i [units_of $y]i
    select clear
}

proc distinct {letters} {
    set result {}
    foreach letter $letters {
        if {$letter ni $result} { lappend result $letter }
    }
    if {[llength $result] > 2} {
        error "a row or column holds [join $result {, }]: its plates cannot all reach a track"
    }
    return $result
}

proc column {table k} {
    return [lmap row $table {lindex $row $k}]
}

# each capacitor's centroid from the array's centre, in unit pitches
proc check_centroids {name table} {
    set rows [llength $table]
    set columns [llength [lindex $table 0]]
    set sums {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set k 0} {$k < $columns} {incr k} {
            dict lappend sums [lindex $table $r $k] [list $k $r]
        }
    }
    dict for {letter places} $sums {
        set dx 0.0
        set dy 0.0
        foreach place $places {
            lassign $place k r
            set dx [expr {$dx + $k - ($columns - 1) / 2.0}]
            set dy [expr {$dy + ($rows - 1) / 2.0 - $r}]
        }
        set count [llength $places]
        set dx [expr {$dx / $count}]
        set dy [expr {$dy / $count}]
        set offset [expr {hypot($dx, $dy)}]
        puts [format "CENTROID %s %s: %d units, offset %+.3f %+.3f pitches (%.3f)" $name $letter $count $dx $dy $offset]
        if {$offset > 0.5} {
            error "the centroid of $letter in $name lies $offset pitches from the centre"
        }
    }
}

# tracks of the top plates in the gaps between columns: a column's plates go to its west track
# or its east track, and a gap with one net on both sides gets one track in its middle
proc plan_tops {table} {
    set columns [llength [lindex $table 0]]
    set sides {}
    set east ""
    for {set k 0} {$k < $columns} {incr k} {
        set nets [distinct [column $table $k]]
        set west [expr {$east in $nets ? $east : [lindex $nets 0]}]
        set east [lindex [lmap net $nets {expr {$net eq $west ? [continue] : $net}}] 0]
        lappend sides [list $west $east]
    }
    return $sides
}

# wires of the bottom plates in the channels between rows: a row's plates go to the channel above
# or the one below, and a row shares a channel's wire with its neighbour where it can
proc plan_bottoms {table} {
    set rows [llength $table]
    set sides {}
    set down ""
    for {set r 0} {$r < $rows} {incr r} {
        set nets [distinct [lindex $table $r]]
        if {$down in $nets} {
            set up $down
        } else {
            set next [expr {$r + 1 < $rows ? [distinct [lindex $table [expr {$r + 1}]]] : {}}]
            set shared [lmap net $nets {expr {$net in $next ? $net : [continue]}}]
            set up [lindex $nets 0]
            if {[llength $nets] == 2 && [llength $shared] == 1} {
                set up [lindex [lmap net $nets {expr {$net in $shared ? [continue] : $net}}] 0]
            }
        }
        set down [lindex [lmap net $nets {expr {$net eq $up ? [continue] : $net}}] 0]
        lappend sides [list $up $down]
    }
    return $sides
}

# an array with its ring of dummies; (x0, y0) is the south-west dummy's corner. the top plates
# leave northwards on metal4, the bottom plates reach metal3 trunks on the given side.
proc draw_array {name table x0 y0 side} {
    global prefix unit_w unit_h pitch_x pitch_y patch_y
    check_centroids $name $table
    set rows [llength $table]
    set columns [llength [lindex $table 0]]
    set xs {}
    for {set k 0} {$k < $columns + 2} {incr k} {
        lappend xs [expr {$x0 + $k * $pitch_x}]
    }
    set ys {}
    for {set g 0} {$g < $rows + 2} {incr g} {
        lappend ys [expr {$y0 + ($rows + 1 - $g) * $pitch_y}]
    }
    set north [expr {[lindex $ys 0] + $unit_h}]
    set east [expr {[lindex $xs end] + $unit_w}]

    # units
    foreach x $xs {
        foreach y $ys {
            place_unit $x $y
        }
    }

    # dummies: top and bottom plates shorted, neighbours joined in metal3 along the north and
    # south rows and in metal4 down the west and east columns
    foreach y [list [lindex $ys 0] [lindex $ys end]] {
        foreach x $xs {
            rect metal4 [expr {$x + 3.2}] [expr {$y + 0.02}] [expr {$x + 4.2}] [expr {$y + 2.2}]
        }
        rect metal3 $x0 [expr {$y + 3.0}] $east [expr {$y + 6.0}]
    }
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        vwire metal4 [expr {$x + $unit_w / 2.0}] $y0 $north 2.0
    }

    # top plates: a metal4 stub from each plate to its track
    set sides [plan_tops $table]
    set tracks {}
    for {set k 0} {$k <= $columns} {incr k} {
        set left [expr {$k > 0 ? [lindex $sides [expr {$k - 1}] 1] : ""}]
        set right [expr {$k < $columns ? [lindex $sides $k 0] : ""}]
        set gap [expr {[lindex $xs $k] + $unit_w}]
        if {$left ne "" && $left eq $right} {
            dict set tracks $k left [list $left [expr {$gap + 1.6}]]
            dict set tracks $k right [list $right [expr {$gap + 1.6}]]
            continue
        }
        if {$left ne ""} { dict set tracks $k left [list $left [expr {$gap + 0.9}]] }
        if {$right ne ""} { dict set tracks $k right [list $right [expr {$gap + 2.3}]] }
    }
    set lowest {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set k 0} {$k < $columns} {incr k} {
            set letter [lindex $table $r $k]
            set x [lindex $xs [expr {$k + 1}]]
            set y [expr {[lindex $ys [expr {$r + 1}]] + $patch_y}]
            if {$letter eq [lindex $sides $k 0]} {
                set xt [lindex [dict get $tracks $k right] 1]
                hwire metal4 $y [expr {$xt - 0.25}] [expr {$x + 0.6}] 1.0
            } else {
                set xt [lindex [dict get $tracks [expr {$k + 1}] left] 1]
                hwire metal4 $y [expr {$x + $unit_w - 0.6}] [expr {$xt + 0.25}] 1.0
            }
            if {![dict exists $lowest $xt] || $y < [dict get $lowest $xt]} {
                dict set lowest $xt [expr {$y - 0.5}]
            }
        }
    }

    # bottom plates: a metal3 stub from each plate to its channel's wire
    set sides [plan_bottoms $table]
    set wires {}
    for {set j 0} {$j <= $rows} {incr j} {
        set upper [expr {$j > 0 ? [lindex $sides [expr {$j - 1}] 1] : ""}]
        set lower [expr {$j < $rows ? [lindex $sides $j 0] : ""}]
        set floor [expr {[lindex $ys [expr {$j + 1}]] + $unit_h}]
        if {$upper ne "" && $upper eq $lower} {
            dict set wires $j upper [list $upper [expr {$floor + 2.0}]]
            dict set wires $j lower [list $lower [expr {$floor + 2.0}]]
            continue
        }
        if {$upper ne ""} { dict set wires $j upper [list $upper [expr {$floor + 2.5}]] }
        if {$lower ne ""} { dict set wires $j lower [list $lower [expr {$floor + 1.5}]] }
    }
    set reach {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set k 0} {$k < $columns} {incr k} {
            set letter [lindex $table $r $k]
            set x [expr {[lindex $xs [expr {$k + 1}]] + $unit_w / 2.0}]
            set y [lindex $ys [expr {$r + 1}]]
            if {$letter eq [lindex $sides $r 0]} {
                set yw [lindex [dict get $wires $r lower] 1]
                vwire metal3 $x [expr {$y + $unit_h - 0.1}] [expr {$yw + 0.25}] 1.0
            } else {
                set yw [lindex [dict get $wires [expr {$r + 1}] upper] 1]
                vwire metal3 $x [expr {$yw - 0.25}] [expr {$y + 0.1}] 1.0
            }
            set far [expr {$side eq "west" ? $x + 0.5 : $x - 0.5}]
            if {![dict exists $reach $yw] || ($side eq "west") == ($far > [dict get $reach $yw])} {
                dict set reach $yw $far
            }
        }
    }

    # channel wires to the trunks beside the ring; a wire for an outer trunk passes under the
    # inner ones in metal2
    set sign [expr {$side eq "west" ? -1 : 1}]
    set edge [expr {$side eq "west" ? $x0 : $east}]
    set hop [expr {$edge + $sign * 1.6}]
    set trunks {}
    foreach wire [dict values $wires] {
        foreach {place item} $wire {
            lassign $item letter yw
            set net "[dict get $prefix $letter]b"
            if {![dict exists $trunks $net]} {
                dict set trunks $net [expr {$edge + $sign * (3.2 + 2.0 * [dict size $trunks])}]
            }
        }
    }
    set top {}
    foreach wire [dict values $wires] {
        foreach {place item} $wire {
            lassign $item letter yw
            set net "[dict get $prefix $letter]b"
            set xt [dict get $trunks $net]
            if {$xt == $edge + $sign * 3.2} {
                hwire metal3 $yw [dict get $reach $yw] $xt 0.5
            } else {
                hwire metal3 $yw [dict get $reach $yw] $hop 0.5
                stack 2 3 $hop $yw
                hwire metal2 $yw $hop $xt 0.5
                stack 2 3 $xt $yw
            }
            if {![dict exists $top $net] || $yw > [dict get $top $net]} {
                dict set top $net [expr {$yw + 0.5}]
            }
        }
    }

    set straps {}
    foreach {gap item} $tracks {
        foreach {place track} $item {
            lassign $track letter xt
            dict lappend straps "[dict get $prefix $letter]t" $xt
        }
    }
    return [dict create north $north south $y0 west $x0 east $east trunks $trunks top $top \
        straps $straps lowest $lowest]
}

# top-plate straps in metal3 north of an array, in the order given; a track stops at its own strap
proc draw_straps {array order} {
    dict with array {}
    set ends {}
    foreach net $order i {0 1 2} {
        set ys [expr {$north + 1.8 + 2.4 * $i}]
        set xs [lsort -real -unique [dict get $straps $net]]
        hwire metal3 $ys [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.6
        foreach xt $xs {
            via 3 $xt $ys
            vwire metal4 $xt [dict get $lowest $xt] [expr {$ys + 0.25}] 0.5
        }
        dict set ends $net [list [lindex $xs 0] $ys]
    }
    return $ends
}

# the arrays side by side with their north edges at y = 0, 9.2 um apart for the vss link
proc south {table} {
    global pitch_y unit_h
    return [expr {-([llength $table] + 1) * $pitch_y - $unit_h}]
}

load caps
set int1 [draw_array int1 $int1_table 0.0 [south $int1_table] west]
set int2 [draw_array int2 $int2_table [expr {[dict get $int1 east] + 9.2}] [south $int2_table] east]
set ends [dict merge [draw_straps $int1 {cat c1t c3t}] [draw_straps $int2 {cbt c2t c4t}]]

# ports: the top plates leave northwards in metal4, the bottom plates southwards in metal3
set north [expr {[dict get $int1 north] + 8.2}]
set south [expr {min([dict get $int1 south], [dict get $int2 south]) - 1.5}]
dict for {net end} $ends {
    lassign $end xt ys
    vwire metal4 $xt $ys $north 0.5
    label_port $net metal4 $xt [expr {$north - 0.25}]
}
foreach array [list $int1 $int2] {
    dict for {net xt} [dict get $array trunks] {
        vwire metal3 $xt $south [dict get $array top $net] 1.0
        label_port $net metal3 $xt [expr {$south + 0.5}]
    }
}

# both rings of dummies and a substrate tap around each array on vss, joined in metal4 between the arrays
foreach array [list $int1 $int2] {
    ring p [expr {[dict get $array west] - 0.6}] [expr {[dict get $array south] - 0.6}] \
        [expr {[dict get $array east] + 0.6}] [expr {[dict get $array north] + 0.6}]
}
set y [expr {[dict get $int1 south] + $unit_h / 2.0}]
hwire metal4 $y [expr {[dict get $int1 east] - $unit_w / 2.0}] [expr {[dict get $int2 west] + $unit_w / 2.0}] 2.0
hwire metal1 $y [expr {[dict get $int1 east] + 0.6}] [expr {[dict get $int2 west] - 0.6}] 0.5
stack 1 4 [expr {([dict get $int1 east] + [dict get $int2 west]) / 2.0}] $y
label_port vss metal4 [expr {([dict get $int1 east] + [dict get $int2 west]) / 2.0}] $y

write_cell caps build/layout
select top cell
set bounds [box values]
puts "CAPS [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] x [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}] um"
quit -noprompt
