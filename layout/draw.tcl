snap internal
drc off

# lengths in um, on magic's 5 nm grid
proc ongrid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc units_of {value} {
    return [expr {int(round($value * 200.0))}]
}

proc area {x1 y1 x2 y2} {
    box values [units_of [expr {min($x1, $x2)}]] [units_of [expr {min($y1, $y2)}]] \
        [units_of [expr {max($x1, $x2)}]] [units_of [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# metal2 bars are recorded with their nets, so that a short between two can be found before extraction
set bars {}

proc bar {net y x1 x2} {
    global bars
    hwire metal2 $y $x1 $x2 0.4
    lappend bars [list $net $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
}

proc check_bars {} {
    global bars
    set count [llength $bars]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $bars $i] net y x1 x2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $bars $j] other yo xo1 xo2
            if {$net ne $other && abs($y - $yo) < 0.54 && $x1 < $xo2 && $xo1 < $x2} {
                error "metal2 of $net and $other touch near y = $y"
            }
        }
    }
}

# whether a via may land on a trunk at x: no metal2 bar passes near it at that height
proc clear_at {x y} {
    global bars
    foreach item $bars {
        lassign $item net yb x1 x2
        if {abs($y - $yb) < 0.6 && $x > $x1 - 0.5 && $x < $x2 + 0.5} {
            return 0
        }
    }
    return 1
}

# a single cut of via1, via2 or via3 with its metal enclosures
proc via {level x y} {
    set size [dict get {1 0.26 2 0.28 3 0.32} $level]
    set half [expr {$size / 2.0}]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${level}_draw
}

# stacked vias; a pad brings metal3 to its minimum area where via2 meets via3
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
    if {$from <= 2 && $to >= 4} {
        rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

proc label_port {net layer x y} {
    area $x $y $x $y
    label $net c $layer
}

# devices

set generated 0

proc model_name {model} {
    return "sky130_fd_pr__$model"
}

proc is_pmos {model} {
    return [string match pfet* $model]
}

# finger pitch and gate contact offset as the kit's generator draws them
proc finger_pitch {length fingers} {
    if {$fingers > 1} {
        set half [expr {max($length, 0.185) / 2.0}]
    } else {
        set half [expr {$length / 2.0}]
    }
    return [expr {2.0 * [ongrid [expr {$half + 0.145}]]}]
}

proc gate_offset {model} {
    return [expr {[is_pmos $model] ? 0.32 : 0.275}]
}

proc alternating {length fingers} {
    return [expr {$fingers > 1 && $length < 0.26}]
}

# one generator instance centred on (x, y)
proc place_device {model width length fingers x y args} {
    global generated
    incr generated
    set name "d$generated"
    box values 0 0 0 0
    magic::gencell sky130::[model_name $model] $name w $width l $length nf $fingers \
        guard 0 topc 1 botc 1 full_metal 1 {*}$args
    select cell $name
    set bounds [box values]
    set bw [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set bh [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    set expected [units_of [expr {$fingers * [finger_pitch $length $fingers] + 0.29 + ([is_pmos $model] ? 0.36 : 0)}]]
    if {$bw != $expected} {
        error "$name: the generator drew $bw units across, not $expected"
    }
    move to [expr {[units_of $x] - $bw / 2}]i [expr {[units_of $y] - $bh / 2}]i
    select clear
    return $name
}

# rows of fingers
# a finger is {gate left right}; a finger whose three nets agree is a dummy.
# neighbours that disagree on the strip between them get a break in the diffusion.

proc finger_run {gate source drain count {first source}} {
    set fingers {}
    set left [expr {$first eq "source" ? $source : $drain}]
    for {set i 0} {$i < $count} {incr i} {
        set right [expr {$left eq $source ? $drain : $source}]
        lappend fingers [list $gate $left $right]
        set left $right
    }
    return $fingers
}

proc dummy {net} {
    return [list $net $net $net]
}

proc is_dummy {finger} {
    lassign $finger gate left right
    return [expr {$gate eq $left && $left eq $right}]
}

proc segments {fingers} {
    set result {}
    set current {}
    foreach finger $fingers {
        if {[llength $current] && [lindex $current end 2] ne [lindex $finger 1]} {
            lappend result $current
            set current {}
        }
        lappend current $finger
    }
    lappend result $current
    return $result
}

# geometry of a row with its left diffusion edge at x = 0 and its centre at y = 0
proc plan_row {model length width fingers} {
    set strips {}
    set gates {}
    set placed {}
    set x 0.0
    foreach segment [segments $fingers] {
        set count [llength $segment]
        set pitch [finger_pitch $length $count]
        set span [expr {$count * $pitch + 0.29}]
        set centre [expr {$x + $span / 2.0}]
        lappend placed [list $centre $count]
        set alternate [alternating $length $count]
        for {set i 0} {$i < $count} {incr i} {
            set finger [lindex $segment $i]
            set fx [expr {$centre + ($i - ($count - 1) / 2.0) * $pitch}]
            set sides {top bottom}
            if {$alternate} {
                set sides [expr {$i % 2 ? "top" : "bottom"}]
            }
            lappend gates [list $fx [lindex $finger 0] $sides [is_dummy $finger] [llength $placed] $pitch]
            set left [expr {$i == 0 ? "none" : [lindex $segment [expr {$i - 1}]]}]
            set sx [expr {$centre + ($i - $count / 2.0) * $pitch}]
            set active [expr {![is_dummy $finger] || ($left ne "none" && ![is_dummy $left])}]
            lappend strips [list $sx [lindex $finger 1] $active]
        }
        set last [lindex $segment end]
        lappend strips [list [expr {$centre + $count / 2.0 * $pitch}] [lindex $last 2] [expr {![is_dummy $last]}]]
        set x [expr {$x + $span + 0.3}]
    }
    set pad [expr {$width / 2.0 + [gate_offset $model]}]
    set top {}
    set bottom {}
    foreach gate $gates {
        lassign $gate fx net sides dummy
        if {$dummy} continue
        if {"top" in $sides && $net ni $top} { lappend top $net }
    }
    if {[alternating $length 2]} {
        foreach gate $gates {
            lassign $gate fx net sides dummy
            if {!$dummy && "bottom" in $sides && $net ni $bottom} { lappend bottom $net }
        }
    }
    set bars {}
    foreach strip $strips {
        lassign $strip sx net active
        if {$active && $net ni $bars} { lappend bars $net }
    }
    set ceiling [expr {[llength $top] ? $pad + 0.45 + 0.6 * ([llength $top] - 1) + 0.2 : $pad + 0.2}]
    set floor [expr {[llength $bottom] ? -$pad - 0.45 - 0.6 * ([llength $bottom] - 1) - 0.2 : -$pad - 0.2}]
    return [dict create model $model length $length width $width fingers $fingers \
        placed $placed strips $strips gates $gates top $top bottom $bottom bars $bars \
        span [expr {$x - 0.3}] ceiling $ceiling floor $floor pad $pad]
}

# draw a planned row at (x0, y0); trunks maps each net to the x of its metal1 trunk
proc draw_row {plan x0 y0 trunks} {
    dict with plan {}
    set pw [expr {max($length - 0.16, 0.17) + 0.12}]

    foreach segment $placed {
        lassign $segment centre count
        place_device $model $width $length $count [expr {$x0 + $centre}] $y0
    }

    # gate bars, one for each run of like gates on a side
    set runs {}
    foreach side {top bottom} {
        set run {}
        foreach gate $gates {
            lassign $gate fx net sides dummy segment pitch
            if {$side ni $sides} continue
            if {[llength $run] && ([lindex $run 1] ne $net || [lindex $run 4] != $segment || [lindex $run 3] != $dummy)} {
                lappend runs $run
                set run {}
            }
            if {[llength $run]} {
                lset run 2 1 $fx
            } else {
                set run [list $side $net [list $fx $fx] $dummy $segment $pitch]
            }
        }
        if {[llength $run]} { lappend runs $run }
    }
    set reach {}
    foreach run $runs {
        lassign $run side net extent dummy segment pitch
        lassign $extent xa xb
        set sign [expr {$side eq "top" ? 1 : -1}]
        set yp [expr {$y0 + $sign * $pad}]
        set x1 [expr {$x0 + $xa - $pw / 2.0 - 0.05}]
        set x2 [expr {$x0 + $xb + $pw / 2.0 + 0.05}]
        if {$dummy} {
            # tie the dummy's gate to its free strips
            foreach strip $strips {
                lassign $strip sx snet active
                if {$active || $snet ne $net} continue
                if {abs($sx - $xa) > $pitch / 2 + 0.01 && abs($sx - $xb) > $pitch / 2 + 0.01} continue
                set x1 [expr {min($x1, $x0 + $sx - 0.115)}]
                set x2 [expr {max($x2, $x0 + $sx + 0.115)}]
                vwire metal1 [expr {$x0 + $sx}] [expr {$y0 + $sign * $width / 2.0}] $yp 0.23
            }
            hwire metal1 $yp $x1 $x2 0.23
            continue
        }
        hwire metal1 $yp $x1 $x2 0.23
        set buses [expr {$side eq "top" ? $top : $bottom}]
        set k [lsearch $buses $net]
        if {$k < 0} continue
        set yb [expr {$yp + $sign * (0.45 + 0.6 * $k)}]
        set xs [ongrid [expr {$x0 + ($xa + $xb) / 2.0}]]
        vwire metal1 $xs $yp [expr {$yb + $sign * 0.13}] 0.26
        via 1 $xs $yb
        dict lappend reach "$side $net" $xs
    }

    # source and drain bars over the fingers
    set count [llength $bars]
    set lo [expr {-$width / 2.0 + 0.25}]
    set hi [expr {$width / 2.0 - 0.25}]
    if {$count > 1 && ($hi - $lo) / ($count - 1) < 0.56} {
        set lo [expr {-$width / 2.0 + 0.14}]
        set hi [expr {$width / 2.0 - 0.14}]
    }
    if {$count > 1 && ($hi - $lo) / ($count - 1) < 0.56} {
        error "fingers $width um wide cannot carry $count bars"
    }
    set k 0
    foreach net $bars {
        set yb [expr {$count == 1 ? 0.0 : $lo + $k * ($hi - $lo) / ($count - 1)}]
        incr k
        foreach strip $strips {
            lassign $strip sx snet active
            if {!$active || $snet ne $net} continue
            via 1 [expr {$x0 + $sx}] [expr {$y0 + $yb}]
            dict lappend reach "bar $net [expr {$y0 + $yb}]" [expr {$x0 + $sx}]
        }
    }

    # bars and buses run out to their trunks
    set ends {}
    dict for {key xs} $reach {
        lassign $key kind net
        if {$kind eq "bar"} {
            set yb [lindex $key 2]
        } else {
            set sign [expr {$kind eq "top" ? 1 : -1}]
            set yb [expr {$y0 + $sign * ($pad + 0.45 + 0.6 * [lsearch [expr {$kind eq "top" ? $top : $bottom}] $net])}]
        }
        if {![dict exists $trunks $net]} {
            error "no trunk for $net"
        }
        set xt [dict get $trunks $net]
        set xa [expr {min([tcl::mathfunc::min {*}$xs], $xt) - 0.2}]
        set xb [expr {max([tcl::mathfunc::max {*}$xs], $xt) + 0.2}]
        bar $net $yb $xa $xb
        via 1 $xt $yb
        lappend ends [list $net $xt $yb]
    }
    return $ends
}

# guard ring on the centre line of a rectangle: p taps in the substrate or n taps in a well
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set tap nsd
        set contact nsc
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    } else {
        set tap psd
        set contact psc
    }
    foreach {layer half} [list $tap 0.205 $contact 0.085 locali 0.165 mcon 0.085 metal1 0.145] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# blocks: rows stacked upwards in one guard ring, the ring's centre line from (0, 0) to (width, height)
# a strip of taps crosses the block wherever the rows since the last tap would pass 24 um, to keep
# each device within the 15 um of a tap that latch-up rules allow
proc plan_block {rows ring_net {align left}} {
    set span 0
    foreach row $rows {
        set span [expr {max($span, [dict get $row span])}]
    }
    set width [ongrid [expr {$span + 1.4}]]
    set centres {}
    set taps {}
    set y 0.55
    set last_tap 0
    foreach row $rows {
        set tall [expr {[dict get $row ceiling] - [dict get $row floor]}]
        if {[llength $centres] > 0 && $y + $tall - $last_tap > 24} {
            set y [expr {$y - 0.35}]
            lappend taps [ongrid [expr {$y + 0.55}]]
            set y [expr {$y + 1.1}]
            set last_tap $y
        }
        set yc [ongrid [expr {$y - [dict get $row floor]}]]
        set x [expr {$align eq "left" ? 0.7 : $width - 0.7 - [dict get $row span]}]
        lappend centres [list [ongrid $x] $yc]
        set y [expr {$yc + [dict get $row ceiling] + 0.35}]
    }
    set height [ongrid [expr {$y - 0.35 + 0.55}]]
    return [dict create rows $rows centres $centres taps $taps width $width height $height ring_net $ring_net]
}

# draw a planned block with its ring's lower left corner at (x0, y0); returns the ends of its bars
proc draw_block {block x0 y0 trunks} {
    dict with block {}
    set kind [expr {[is_pmos [dict get [lindex $rows 0] model]] ? "n" : "p"}]
    ring $kind $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]
    foreach y $taps {
        ring $kind $x0 [expr {$y0 + $y}] [expr {$x0 + $width}] [expr {$y0 + $y}]
    }
    set ends {}
    foreach row $rows centre $centres {
        lassign $centre x y
        set xr [expr {$x0 + $x}]
        set yr [expr {$y0 + $y}]
        lappend ends {*}[draw_row $row $xr $yr $trunks]
        # dummies at the ends reach the ring
        set strips [dict get $row strips]
        foreach strip [list [lindex $strips 0] [lindex $strips end]] end [list $x0 [expr {$x0 + $width}]] {
            lassign $strip sx net active
            if {$active} continue
            if {$net ne $ring_net} {
                error "a dummy on $net sits in a ring on $ring_net"
            }
            hwire metal1 $yr [expr {$xr + $sx}] $end 0.3
        }
    }
    return $ends
}

# connect the ring to its trunk with metal2 at both corners on the trunk's side
proc tie_ring {block x0 y0 xt} {
    set width [dict get $block width]
    set height [dict get $block height]
    set xr [expr {$xt < $x0 ? $x0 : $x0 + $width}]
    set net [dict get $block ring_net]
    foreach y [list $y0 [expr {$y0 + $height}]] {
        via 1 $xr $y
        bar $net $y [expr {min($xr, $xt) - 0.2}] [expr {max($xr, $xt) + 0.2}]
        via 1 $xt $y
    }
}

# mim capacitors: an array of equal units of the given total area, about width wide overall,
# with as many columns and rows as the kit's 30 um limit needs
proc capacitor_units {total width} {
    set nx [expr {int(ceil(($width + 1.2) / 33.06 - 1e-9))}]
    set w [ongrid [expr {($width + 1.2) / $nx - 3.06}]]
    set ny [expr {int(ceil($total / ($nx * $w * 30.0) - 1e-9))}]
    set l [ongrid [expr {double($total) / ($nx * $ny * $w)}]]
    if {$w > 30 || $l > 30 || $w < 2 || $l < 2} {
        error "a capacitor unit of $w by $l um is outside the kit's range"
    }
    return [list $nx $ny $w $l]
}

# height of the bottom plates, without the strap and tab
proc capacitor_height {total width} {
    lassign [capacitor_units $total $width] nx ny w l
    return [expr {($ny - 1) * ($l + 1.6) + $l + 0.4}]
}

# the array centred on x, with the bottom plate's edge on the given side at y = edge.
# both plates are brought out on that side: the top plates by a metal4 strap, the bottom
# plates by a metal3 tab that passes under the strap.
proc place_capacitor {total width x edge side} {
    global generated
    lassign [capacitor_units $total $width] nx ny w l
    set dx [expr {$w + 3.06}]
    set dy [expr {$l + 1.6}]
    set half [expr {($ny - 1) * $dy / 2.0 + $l / 2.0 + 0.2}]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y [expr {$edge - $sign * $half}]
    incr generated
    set name "c$generated"
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx $nx ny $ny bconnect 1 tconnect 1
    select cell $name
    set bounds [box values]
    set bw [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set bh [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {[units_of $x] - $bw / 2}]i [expr {[units_of $y] - $bh / 2}]i
    select clear

    set first [expr {$x - (($nx - 1) * $dx + 1.46) / 2.0}]
    set last [expr {$first + ($nx - 1) * $dx}]
    set strap [expr {$edge + $sign * 1.9}]
    for {set i 0} {$i < $nx} {incr i} {
        vwire metal4 [expr {$first + $i * $dx}] $y [expr {$strap + $sign * 0.26}] 0.52
    }
    hwire metal4 $strap [expr {$first - 0.26}] [expr {$last + 0.26}] 0.52
    # bottom plates of neighbouring columns joined in metal3
    for {set i 1} {$i < $nx} {incr i} {
        set xc [expr {$first + $i * $dx}]
        rect metal3 [expr {$xc - $dx + $w / 2.0 + 1.6}] [expr {$y - $half}] [expr {$xc - $w / 2.0 - 0.1}] [expr {$y + $half}]
    }
    return [dict create edge $edge sign $sign strap $strap first $first last $last]
}

# bring both plates to their trunks: returns {net y} of each landing
proc connect_capacitor {cap top_net bottom_net trunks} {
    dict with cap {}
    set xt [dict get $trunks $top_net]
    set xb [dict get $trunks $bottom_net]
    set near [expr {abs($xb - $first) < abs($xb - $last) ? $first : $last}]
    set tab [expr {$edge + $sign * 2.9}]
    hwire metal4 $strap [expr {min($first, $xt) - 0.26}] [expr {max($last, $xt) + 0.26}] 0.52
    stack 1 4 $xt $strap
    bar $top_net $strap [expr {$xt - 0.2}] [expr {$xt + 0.2}]
    vwire metal3 $near $edge [expr {$tab + $sign * 0.25}] 1.0
    hwire metal3 $tab $near $xb 0.5
    stack 1 3 $xb $tab
    bar $bottom_net $tab [expr {$xb - 0.2}] [expr {$xb + 0.2}]
    return [list [list $top_net $strap] [list $bottom_net $tab]]
}

proc write_cell {cell folder} {
    file mkdir $folder
    select top cell
    gds write [file join $folder $cell.gds]
}

# one block at its place; returns the nets and heights its trunks must reach
proc place_block {name x0 y0 trunks} {
    upvar #0 $name block
    if {[dict exists $block draw]} {
        set ends [[dict get $block draw] $block $x0 $y0 $trunks]
    } else {
        set ends [draw_block $block $x0 $y0 $trunks]
    }
    set ring_net [dict get $block ring_net]
    tie_ring $block $x0 $y0 [dict get $trunks $ring_net]
    set reach {}
    foreach end $ends {
        lassign $end net xt y
        lappend reach $net $y
    }
    lappend reach $ring_net $y0 $ring_net [expr {$y0 + [dict get $block height]}]
    return $reach
}

# floorplans

proc block_nets {block} {
    set nets [list [dict get $block ring_net]]
    if {[dict exists $block rows]} {
        foreach row [dict get $block rows] {
            foreach key {bars top bottom} {
                foreach net [dict get $row $key] {
                    if {$net ni $nets} { lappend nets $net }
                }
            }
        }
    }
    if {[dict exists $block nets]} {
        foreach net [dict get $block nets] {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

proc well_of {block} {
    if {![dict exists $block rows] || ![is_pmos [dict get [lindex [dict get $block rows] 0] model]]} {
        return ""
    }
    return [dict get $block ring_net]
}
# stack blocks upwards from y0; neighbouring wells keep 1.27 um apart, on one net or two; returns the top
proc stack_column {names y0 gap} {
    global place
    set y $y0
    set below ""
    foreach name $names {
        upvar #0 $name block
        set well [well_of $block]
        if {$below ne "" && $well ne ""} {
            set y [expr {$y + 0.7}]
        }
        dict set place $name y $y
        set y [expr {$y + [dict get $block height] + $gap}]
        set below $well
    }
    return [expr {$y - $gap}]
}

# the height each net spans in a column of blocks
proc spans {column} {
    global place
    set result {}
    foreach name $column {
        upvar #0 $name block
        set y0 [dict get $place $name y]
        set y1 [expr {$y0 + [dict get $block height]}]
        foreach net [block_nets $block] {
            if {[dict exists $result $net]} {
                lassign [dict get $result $net] a b
                dict set result $net [list [expr {min($a, $y0)}] [expr {max($b, $y1)}]]
            } else {
                dict set result $net [list $y0 $y1]
            }
        }
    }
    return $result
}

# tracks shared by nets whose heights do not overlap, filled in order of height
proc assign_tracks {spans nets} {
    set tracks {}
    set ends {}
    foreach net [lsort -command [list by_start $spans] $nets] {
        lassign [dict get $spans $net] a b
        set found -1
        for {set i 0} {$i < [llength $tracks]} {incr i} {
            if {[lindex $ends $i] + 1.0 < $a} {
                set found $i
                break
            }
        }
        if {$found < 0} {
            lappend tracks [list $net]
            lappend ends $b
        } else {
            lset tracks $found [concat [lindex $tracks $found] [list $net]]
            lset ends $found $b
        }
    }
    return $tracks
}

proc by_start {spans first second} {
    set a [lindex [dict get $spans $first] 0]
    set b [lindex [dict get $spans $second] 0]
    return [expr {$a < $b ? -1 : $a > $b ? 1 : [string compare $first $second]}]
}

# sizes from the cell's tables

proc capacitor_area {name} {
    global capacitors
    lassign [dict get $capacitors $name] width length
    return [expr {$width * $length}]
}

proc size {name} {
    global sizes
    return [lrange [dict get $sizes $name] 1 end]
}

proc device_model {name} {
    global sizes
    return [lindex [dict get $sizes $name] 0]
}

proc finger_width {name} {
    lassign [size $name] width length fingers
    return [ongrid [expr {double($width) / $fingers}]]
}

proc fingers {name} {
    return [lindex [size $name] 2]
}

proc gate_length {name} {
    return [lindex [size $name] 1]
}

proc same_size {first second} {
    if {[size $first] ne [size $second]} {
        error "$first and $second are drawn interleaved and must have equal sizes"
    }
}

proc same_unit {first second} {
    if {[finger_width $first] != [finger_width $second] || [gate_length $first] != [gate_length $second]
            || [device_model $first] ne [device_model $second]} {
        error "$first and $second share rows and need equal finger widths and lengths"
    }
}

# rows of a single device
proc single_rows {name gate source drain count dummy_net} {
    set rows {}
    foreach part [split_even [fingers $name] $count] {
        lappend rows [concat [list [dummy $dummy_net]] [finger_run $gate $source $drain $part] [list [dummy $dummy_net]]]
    }
    return $rows
}

proc plan_rows {name fingered} {
    set plans {}
    foreach fingers $fingered {
        lappend plans [plan_row [device_model $name] [gate_length $name] [finger_width $name] $fingers]
    }
    return $plans
}

# finger patterns

proc split_even {count parts} {
    set result {}
    for {set i 0} {$i < $parts} {incr i} {
        lappend result [expr {($count * ($i + 1)) / $parts - ($count * $i) / $parts}]
    }
    return $result
}

# a sequence of a zeros and b ones with each kind spread evenly
proc interleave {a b} {
    set result {}
    set total [expr {$a + $b}]
    set placed 0
    for {set i 0} {$i < $total} {incr i} {
        set due [expr {int(floor(($i + 1) * double($a) / $total + 0.5))}]
        if {$due > $placed} {
            lappend result 0
            incr placed
        } else {
            lappend result 1
        }
    }
    return $result
}

# devices on one source in units of two fingers with the drain between them: the first two
# interleaved, the units of any others in the middle, and an odd finger of up to two devices
# at the ends of the sequence
proc shared_source {source devices} {
    lassign [lindex $devices 0] gate_a drain_a count_a
    lassign [lindex $devices 1] gate_b drain_b count_b
    set units {}
    foreach kind [interleave [expr {$count_a / 2}] [expr {$count_b / 2}]] {
        if {$kind == 0} {
            lappend units [finger_run $gate_a $source $drain_a 2]
        } else {
            lappend units [finger_run $gate_b $source $drain_b 2]
        }
    }
    set middle {}
    foreach device [lrange $devices 2 end] {
        lassign $device gate drain count
        for {set i 0} {$i < $count / 2} {incr i} {
            lappend middle [finger_run $gate $source $drain 2]
        }
    }
    set units [linsert $units [expr {[llength $units] / 2}] {*}$middle]
    set odd [lmap device $devices {expr {[lindex $device 2] % 2 ? $device : [continue]}}]
    if {[llength $odd] > 2} {
        error "more than two devices on $source have an odd number of fingers"
    }
    if {[llength $odd] > 0} {
        lassign [lindex $odd 0] gate drain
        set units [linsert $units 0 [list [list $gate $drain $source]]]
    }
    if {[llength $odd] > 1} {
        lassign [lindex $odd 1] gate drain
        lappend units [list [list $gate $source $drain]]
    }
    return $units
}

# the fingers of a run of units cut into rows of the given sizes, each row between dummies;
# a unit cut in two gets a break in the diffusion at both row ends
proc cut_rows {units sizes dummy_net} {
    set fingers [concat {*}$units]
    set rows {}
    set start 0
    foreach size $sizes {
        set end [expr {$start + $size - 1}]
        lappend rows [concat [list [dummy $dummy_net]] [lrange $fingers $start $end] [list [dummy $dummy_net]]]
        set start [expr {$end + 1}]
    }
    if {$start != [llength $fingers]} {
        error "rows of $sizes fingers do not hold all [llength $fingers]"
    }
    return $rows
}

# rows of units, each row between dummies
proc rows_of {units per_row dummy_net} {
    set rows {}
    for {set i 0} {$i < [llength $units]} {incr i $per_row} {
        set fingers [list [dummy $dummy_net]]
        foreach unit [lrange $units $i [expr {$i + $per_row - 1}]] {
            lappend fingers {*}$unit
        }
        lappend fingers [dummy $dummy_net]
        lappend rows $fingers
    }
    return $rows
}
