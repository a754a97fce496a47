# devices as in the ota subcircuit: model, total width (um), length (um), fingers
set sizes {
    xm5  {pfet_01v8 560 0.5 28}
    xm1  {pfet_01v8 360 0.35 18}
    xm2  {pfet_01v8 360 0.35 18}
    xm3c {nfet_01v8 84 0.5 7}
    xm4c {nfet_01v8 84 0.5 7}
    xm3  {nfet_01v8_lvt 42 2 7}
    xm4  {nfet_01v8_lvt 42 2 7}
    xm8  {nfet_01v8 420 0.15 21}
    xm9  {nfet_01v8 112 4 28}
    xm10 {pfet_01v8 224 4 28}
    xrf  {nfet_01v8 0.6 2 1}
    xm6  {nfet_01v8 40 0.5 4}
    xm7  {pfet_01v8 60 1 30}
    xm11 {pfet_01v8 2 1 1}
    xm12 {nfet_01v8 4 4 1}
    xss1 {nfet_01v8 0.42 0.5 1}
    xss2 {nfet_01v8 0.42 0.5 1}
    xrk1 {nfet_01v8 0.5 20 1}
    xrk2 {nfet_01v8 0.5 20 1}
    xpdf {pfet_01v8 4 0.5 1}
    xpin {nfet_01v8 2 0.15 1}
    xpip {pfet_01v8 1 0.15 1}
    xpdg {pfet_01v8 4 0.15 1}
    xpdo {pfet_01v8 1 0.5 1}
    xpd  {nfet_01v8 4 0.15 1}
}
# capacitors: width, length (um)
set capacitors {
    xcf  {45 45}
    xcc  {50 50}
    xcb  {27 27}
    xcbo {20 20}
    xcs  {11 11}
}

source [file join [file dirname [info script]] draw.tcl]

# single nmos fingers too narrow to carry bars over their diffusion, rows of them side by side in
# one ring. gate contacts are drawn on top only; gates leave upwards and strips downwards, each
# net to a level of its own that runs out to its trunk.
proc plan_narrow {rows ring_net} {
    set gate_nets {}
    set strip_nets {}
    set offsets {}
    set pad 0.0
    set half 0.0
    set x 0.7
    foreach row $rows {
        if {[is_pmos [dict get $row model]]} {
            error "narrow rows are drawn for nmos only"
        }
        lappend offsets $x
        set x [expr {$x + [dict get $row span] + 1.0}]
        set pad [expr {max($pad, [dict get $row pad])}]
        set half [expr {max($half, [dict get $row width] / 2.0)}]
        foreach gate [dict get $row gates] {
            lassign $gate fx net sides dummy
            if {$dummy} {
                error "narrow rows have no dummies"
            }
            if {$net ni $gate_nets} { lappend gate_nets $net }
        }
        foreach net [dict get $row bars] {
            if {$net ni $strip_nets} { lappend strip_nets $net }
        }
    }
    set ceiling [expr {$pad + 0.45 + 0.6 * ([llength $gate_nets] - 1) + 0.2}]
    set floor [expr {-$half - 0.45 - 0.6 * ([llength $strip_nets] - 1) - 0.2}]
    set centre [ongrid [expr {0.55 - $floor}]]
    return [dict create rows $rows offsets $offsets gate_nets $gate_nets strip_nets $strip_nets \
        centre $centre pad $pad half $half ring_net $ring_net draw draw_narrow \
        width [ongrid [expr {$x - 1.0 + 0.7}]] height [ongrid [expr {$centre + $ceiling + 0.55}]]]
}

proc draw_narrow {block x0 y0 trunks} {
    dict with block {}
    ring p $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]
    set yr [expr {$y0 + $centre}]
    # without its lower gate contact a generated nmos sits 0.155 um below its bounding box's centre
    set lift 0.155
    set reach {}
    foreach row $rows offset $offsets {
        set xr [expr {$x0 + $offset}]
        set model [dict get $row model]
        set length [dict get $row length]
        foreach segment [dict get $row placed] {
            lassign $segment middle count
            place_device $model [dict get $row width] $length $count [expr {$xr + $middle}] [expr {$yr + $lift}] botc 0
        }
        set pw [expr {max($length - 0.16, 0.17) + 0.12}]
        set yp [expr {$yr + [dict get $row pad]}]
        foreach gate [dict get $row gates] {
            lassign $gate fx net
            set x [expr {$xr + $fx}]
            set level [expr {$yr + $pad + 0.45 + 0.6 * [lsearch $gate_nets $net]}]
            hwire metal1 $yp [expr {$x - $pw / 2.0 - 0.05}] [expr {$x + $pw / 2.0 + 0.05}] 0.23
            vwire metal1 $x $yp [expr {$level + 0.13}] 0.26
            via 1 $x $level
            dict lappend reach "$net $level" $x
        }
        foreach strip [dict get $row strips] {
            lassign $strip sx net
            set x [expr {$xr + $sx}]
            set level [expr {$yr - $half - 0.45 - 0.6 * [lsearch $strip_nets $net]}]
            vwire metal1 $x $yr [expr {$level - 0.13}] 0.23
            via 1 $x $level
            dict lappend reach "$net $level" $x
        }
    }
    set ends {}
    dict for {key xs} $reach {
        lassign $key net y
        if {![dict exists $trunks $net]} {
            error "no trunk for $net"
        }
        set xt [dict get $trunks $net]
        bar $net $y [expr {min([tcl::mathfunc::min {*}$xs], $xt) - 0.2}] [expr {max([tcl::mathfunc::max {*}$xs], $xt) + 0.2}]
        via 1 $xt $y
        lappend ends [list $net $xt $y]
    }
    return $ends
}

# tail source in one row
set tail_block [plan_block [plan_rows xm5 [single_rows xm5 vbt vdd tail 1 vdd]] vdd]

# input pair as a cross-quad: xm1 upper left and lower right, xm2 the other two
same_size xm1 xm2
set upper [expr {([fingers xm1] + 1) / 2}]
set lower [expr {[fingers xm1] / 2}]
set pair_rows [list \
    [concat [list [dummy tail]] [finger_run inp tail n1 $lower] [finger_run inn tail d1 $lower] [list [dummy tail]]] \
    [concat [list [dummy tail]] [finger_run inn tail d1 $upper] [finger_run inp tail n1 $upper] [list [dummy tail]]]]
set pair_block [plan_block [plan_rows xm1 $pair_rows] tail]

# xm10, the buffer's current source, in rows below the output device; the output row holds the
# vbo diode xm11 at its middle, on a source strip it shares
same_unit xm7 xm11
set half [expr {[fingers xm7] / 2}]
set output_row [concat [list [dummy vdd]] \
    [finger_run g7 vdd out $half [expr {$half % 2 ? "drain" : "source"}]] \
    [finger_run vbo vdd vbo [fingers xm11]] \
    [finger_run g7 vdd out [expr {[fingers xm7] - $half}]] [list [dummy vdd]]]
set load_block [plan_block [concat \
    [plan_rows xm10 [single_rows xm10 vbpf vdd n1 3 vdd]] \
    [plan_rows xm7 [list $output_row]]] vdd right]

# mirror in two rows below its cascodes, each pair interleaved; the second mirror row swaps
# the two devices so that their centroids meet
same_size xm3 xm4
same_size xm3c xm4c
set more [expr {([fingers xm3] + 1) / 2}]
set fewer [expr {[fingers xm3] / 2}]
set mirror_rows {}
foreach {first second} {s3 s4 s4 s3} {
    set units [shared_source vss [list [list d1 $first $more] [list d1 $second $fewer]]]
    lappend mirror_rows {*}[rows_of $units 100 vss]
}

# cascodes in one row of runs of two and five, which mirrors onto itself with the two devices
# swapped. seven fingers each cannot balance exactly in one row; the diffusion breaks leave
# the centroids 0.03 um apart.
set cascode_units {}
foreach {device count} {xm3c 2 xm4c 5 xm3c 5 xm4c 2} {
    if {$device eq "xm3c"} {
        lappend cascode_units [finger_run vcasn s3 d1 $count]
    } else {
        lappend cascode_units [finger_run vcasn s4 n1 $count]
    }
}
set cascode_rows [plan_rows xm3c [rows_of $cascode_units 100 vss]]

# centroids of the cascode row
set positions {}
foreach finger [dict get [lindex $cascode_rows 0] fingers] gate [dict get [lindex $cascode_rows 0] gates] {
    foreach source {s3 s4} {
        if {$source in $finger} {
            dict lappend positions $source [lindex $gate 0]
        }
    }
}
set centroids {}
foreach source {s3 s4} {
    set xs [dict get $positions $source]
    if {[llength $xs] != [fingers xm3c]} {
        error "the cascode row holds [llength $xs] fingers on $source, not [fingers xm3c]"
    }
    lappend centroids [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
}
lassign $centroids first second
puts [format "cascode centroids %.3f and %.3f um" $first $second]
if {abs($first - $second) > 0.05} {
    error [format "the cascodes' centroids are %.3f um apart" [expr {abs($first - $second)}]]
}

set mirror_block [plan_block [concat \
    [plan_rows xm3 $mirror_rows] \
    $cascode_rows] vss]

# current buffer, its current source with xm12, which biases the vbo diode, amid the middle row,
# the output sink and the power-down switches
same_unit xm9 xm12
set source_rows {}
set parts [split_even [fingers xm9] 3]
foreach part $parts {
    if {[llength $source_rows] == [llength $parts] / 2} {
        set left [expr {($part + 1) / 2}]
        lappend source_rows [concat [list [dummy vss]] \
            [finger_run vbn vss na $left [expr {$left % 2 ? "drain" : "source"}]] \
            [finger_run vbn vss vbo [fingers xm12]] \
            [finger_run vbn vss na [expr {$part - $left}]] [list [dummy vss]]]
    } else {
        lappend source_rows [concat [list [dummy vss]] [finger_run vbn vss na $part] [list [dummy vss]]]
    }
}
set source_block [plan_block [plan_rows xm9 $source_rows] vss right]
set buffer_block [plan_block [plan_rows xm8 [single_rows xm8 vcg na n1 1 vss]] vss]
set output_block [plan_block [plan_rows xm6 [single_rows xm6 n1 vss out 1 vss]] vss]
set pd_block [plan_block [plan_rows xpd [single_rows xpd pd vss n1 1 vss]] vss]
set pdb_block [plan_block [concat \
    [plan_rows xpdg [single_rows xpdg pdg vdd g7 1 vdd]] \
    [plan_rows xpdo [single_rows xpdo pdb vdd vbo 1 vdd]] \
    [plan_rows xpdf [single_rows xpdf pdb vdd vbpf 1 vdd]] \
    [plan_rows xpip [single_rows xpip pd vdd pdg 1 vdd]]] vdd right]

# narrow single fingers: g7's refresh, with the keepers as one pair of fingers on sr and the
# switches beside them nearest the channel, so that the clocked gates reach their trunks within
# a few microns, and the nmos of pdg's inverter at the far end; and xrf, a triode resistor
foreach name {xpin xrk1 xrk2 xss1 xss2 xrf} {
    if {[fingers $name] != 1} {
        error "$name is drawn as a single finger"
    }
}
same_unit xrk1 xrk2
same_unit xss1 xss2
set switch_block [plan_narrow [concat \
    [plan_rows xpin [list [list [list pd pdg vss]]]] \
    [plan_rows xrk1 [list [list [list vdd g7 sr] [list vdd sr vbo]]]] \
    [plan_rows xss1 [list [list [list sample vbo sr] [list share sr g7]]]]] vss]
set resistor_block [plan_narrow [plan_rows xrf [list [list [list vdd vbp vbpf]]]] vss]

# the single units xm11 and xm12 against the centroids of the devices they copy
proc finger_xs {block gate net} {
    set xs {}
    foreach row [dict get $block rows] centre [dict get $block centres] {
        foreach finger [dict get $row fingers] place [dict get $row gates] {
            if {[lindex $finger 0] eq $gate && $net in [lrange $finger 1 2]} {
                lappend xs [expr {[lindex $centre 0] + [lindex $place 0]}]
            }
        }
    }
    return $xs
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

foreach {plan device unit gate net unit_gate unit_net} {
    load_block xm7 xm11 g7 out vbo vbo
    source_block xm9 xm12 vbn na vbn vbo
} {
    set planned [set $plan]
    set offset [expr {[mean [finger_xs $planned $unit_gate $unit_net]] - [mean [finger_xs $planned $gate $net]]}]
    puts [format "%s centroid to %s: %.3f um" $device $unit $offset]
}

# floorplan: two columns of blocks on either side of a channel of metal1 trunks.
# blocks reach the trunks with metal2 bars; a net used on both sides has a trunk on each side,
# joined across the channel in metal3, so that no bar from one side crosses one from the other.
# xcc spans the foot of both columns, well below the input pair. the buffer rather than its
# source sits under it, which keeps the out plate off the vbn gates. the output row tops the load
# block, so that g7 runs from there past the power-down devices to the switches and no further;
# xrf sits below the load block, which leaves the switches at the top, above xcs's landing.
set gap 1.5
set left_column {buffer_block source_block resistor_block load_block pdb_block switch_block}
set right_column {output_block pd_block mirror_block pair_block tail_block}
set shared {vdd out n1 vss pd}

set ports {vdd vss inp inn out vbt vbp vbn vcasn vcg pd pdb sample share}
foreach side {left right} {
    set ${side}_width 0.0
    foreach name [set ${side}_column] {
        set ${side}_width [expr {max([set ${side}_width], [dict get [set $name] width])}]
    }
}

# capacitors over the left column, each brought out above itself: xcf below the output row, over
# the current sources, so that its vdd plate shields their gates; xcb from the output row's centre
# line up, off its out bar, over the power-down devices; xcs and xcbo above it, xcbo's vdd plate
# over the switches. xcf is moved down by up to 2.5 um and the others up until no bar passes the
# trunks where they land.
set left_caps [list \
    xcf vbpf vdd $left_width \
    xcb n1 g7 $left_width \
    xcs sr vdd [expr {$left_width / 2.0}] \
    xcbo vbo vdd $left_width]
set output_plan [lindex [dict get $load_block rows] end]

proc capacitor_span {name width} {
    return [capacitor_height [capacitor_area $name] $width]
}

# the spans of the nets, the tracks across the channel and the x of every trunk
proc plan_channel {} {
    global left_column right_column shared ports left_caps place load_block output_plan
    set left_spans [spans $left_column]
    set right_spans [spans $right_column]

    # the trunks of the capacitors' nets reach as far as the capacitors may move
    set anchor [expr {[dict get $place load_block y] + [lindex [dict get $load_block centres] end 1]}]
    foreach {name top_net bottom_net width} $left_caps {
        if {$name eq "xcf"} {
            set top [expr {$anchor + [dict get $output_plan floor] - 0.3}]
            set window [list [expr {$top - [capacitor_span $name $width] - 6.5}] $top]
        } else {
            set window [list [expr {$anchor - 0.5}] 1e6]
        }
        foreach net [list $top_net $bottom_net] {
            if {$net in $shared} continue
            lassign $window a b
            if {[dict exists $left_spans $net]} {
                lassign [dict get $left_spans $net] c d
                set a [expr {min($a, $c)}]
                set b [expr {max($b, $d)}]
            }
            dict set left_spans $net [list $a $b]
        }
    }

    # a port that no device uses still gets its labelled trunk, for the comparison to find
    set unused {}
    foreach net $ports {
        if {![dict exists $left_spans $net] && ![dict exists $right_spans $net]} {
            dict set right_spans $net {0.0 1.0}
            lappend unused $net
        }
    }
    foreach net $shared {
        foreach side {left right} {
            if {![dict exists [set ${side}_spans] $net]} {
                error "$net is not used on the $side"
            }
        }
        lassign [dict get $left_spans $net] a b
        lassign [dict get $right_spans $net] c d
        dict set left_spans $net [list [expr {min($a, $c)}] [expr {max($b, $d)}]]
        dict set right_spans $net [list [expr {min($a, $c)}] [expr {max($b, $d)}]]
    }

    # the clocked gates take the outermost left tracks, beside the blocks, and vbo the next, which
    # keeps them off g7, sr, n1 and na
    set fenced {sample share vbo}
    set left_only [lsort [lmap net [dict keys $left_spans] {expr {$net in $shared || $net in $fenced ? [continue] : $net}}]]
    set right_only [lsort [lmap net [dict keys $right_spans] {expr {$net in $shared ? [continue] : $net}}]]

    # track order across the channel, left to right
    set order [concat \
        [lmap net $fenced {list left [list $net]}] \
        [lmap track [assign_tracks $left_spans $left_only] {list left $track}] \
        [lmap net $shared {list left [list $net]}] \
        [lmap net [lreverse $shared] {list right [list $net]}] \
        [lmap track [assign_tracks $right_spans $right_only] {list right $track}]]

    set x 1.0
    set left_trunks {}
    set right_trunks {}
    set track_width {vdd 0.8 vss 0.8}
    set tracks {}
    foreach entry $order {
        lassign $entry side nets
        set width 0.4
        foreach net $nets {
            if {[dict exists $track_width $net]} { set width [dict get $track_width $net] }
        }
        set x [expr {$x + $width / 2.0}]
        foreach net $nets {
            dict set ${side}_trunks $net [ongrid $x]
            lappend tracks [list $side $net [ongrid $x] $width]
        }
        set x [expr {$x + $width / 2.0 + 0.25}]
    }
    return [dict create anchor $anchor unused $unused tracks $tracks left_trunks $left_trunks \
        right_trunks $right_trunks right_edge [ongrid [expr {$x + 0.7}]]]
}

# both columns start high enough to leave room below them for xcc's connections. the load block
# is raised, where it must be, for xcf to fit between xcc and the output row with 2.5 um to spare.
stack_column $right_column 4.0 $gap
stack_column $left_column 4.0 $gap
set channel [plan_channel]
set cc_width [expr {$left_width + [dict get $channel right_edge] + $right_width}]
set cc_height [capacitor_height [capacitor_area xcc] $cc_width]
set rise [expr {3.5 + $cc_height + 1.2 + 2.5
    + [capacitor_span xcf $left_width] + 3.45 - [dict get $output_plan floor] - [dict get $channel anchor]}]
if {$rise > 0} {
    set y [dict get $place [lindex $left_column 2] y]
    stack_column [lrange $left_column 2 end] [ongrid [expr {$y + $rise}]] $gap
    set channel [plan_channel]
}

# the switches are lifted above xcs's landing, which is found as if no bar moved xcb or xcs. left
# below it, their bars would push xcs and xcbo above them and raise the top of the cell.
set high [dict get $channel anchor]
foreach {name top_net bottom_net width} $left_caps {
    if {$name eq "xcf"} continue
    set edge [ongrid [expr {$high + [capacitor_span $name $width]}]]
    set high [expr {$edge + 4.5}]
    if {$name eq "xcs"} break
}
set lift [expr {$edge + 2.9 + 0.7 - [dict get $place switch_block y]}]
if {$lift > 0} {
    stack_column [lrange $left_column [lsearch $left_column switch_block] end] \
        [ongrid [expr {[dict get $place switch_block y] + $lift}]] $gap
    set channel [plan_channel]
}
dict with channel {}
set reach {}
foreach net $unused {
    dict set reach "right $net" {0.0 1.0}
}

# blocks
load ota
foreach side {left right} {
    foreach name [set ${side}_column] {
        upvar #0 $name block
        set x0 [expr {$side eq "left" ? -[dict get $block width] : $right_edge}]
        foreach {net y} [place_block $name $x0 [dict get $place $name y] [set ${side}_trunks]] {
            dict lappend reach "$side $net" $y
        }
    }
}

# xcc across the foot of the cell, over the buffer and the output device
set cc_width [expr {$left_width + $right_edge + $right_width}]
set cc [place_capacitor [capacitor_area xcc] $cc_width \
    [expr {($right_edge + $right_width - $left_width) / 2.0}] 3.5 bottom]
set cc_trunks [dict create na [dict get $left_trunks na] out [dict get $right_trunks out]]
foreach landing [connect_capacitor $cc na out $cc_trunks] side {left right} {
    lassign $landing net y
    dict lappend reach "$side $net" $y
}
set cc_top [expr {3.5 + [capacitor_height [capacitor_area xcc] $cc_width]}]

# the left capacitors, each with the top of its array at edge, moved by step until no bar passes
# either trunk where it lands
set taken {}
proc left_capacitor {name top_net bottom_net width edge step limit} {
    global left_trunks reach taken
    for {set k 0} {$k * abs($step) <= $limit} {incr k} {
        if {[clear_at [dict get $left_trunks $top_net] [expr {$edge + 1.9}]]
                && [clear_at [dict get $left_trunks $bottom_net] [expr {$edge + 2.9}]]} {
            set cap [place_capacitor [capacitor_area $name] $width [expr {-$width / 2.0}] $edge top]
            foreach landing [connect_capacitor $cap $top_net $bottom_net $left_trunks] {
                lassign $landing net y
                dict lappend reach "left $net" $y
                lappend taken $y
            }
            return $edge
        }
        set edge [ongrid [expr {$edge + $step}]]
    }
    error "no room beside $name for its connections"
}

set high $anchor
foreach {name top_net bottom_net width} $left_caps {
    set tall [capacitor_span $name $width]
    if {$name eq "xcf"} {
        set edge [left_capacitor $name $top_net $bottom_net $width \
            [ongrid [expr {$anchor + [dict get $output_plan floor] - 3.45}]] -0.05 2.5]
        if {$edge - $tall < $cc_top + 1.2} {
            error "xcf reaches down to xcc"
        }
    } else {
        set edge [left_capacitor $name $top_net $bottom_net $width [ongrid [expr {$high + $tall}]] 0.05 20]
        # the next array's mim keeps 1.34 um from this one's metal3 tab
        set high [expr {$edge + 4.5}]
    }
    if {$name eq "xcs" && $edge + 3.5 > [dict get $place switch_block y]} {
        error "xcs lands among the switches"
    }
}

# shared nets cross the channel in metal3 where no bar passes either trunk, nearest the middle
# of the height both trunks span, and clear of the spacing that xcc's bottom plate needs
proc crossing {xl xr low high taken floor} {
    set middle [expr {max(($low + $high) / 2.0, $floor)}]
    for {set k 0} {$k < 4000} {incr k} {
        set y [ongrid [expr {$middle + ($k % 2 ? 1 : -1) * ($k / 2) * 0.05}]]
        if {$y < $floor || ![clear_at $xl $y] || ![clear_at $xr $y]} continue
        set clear 1
        foreach other $taken {
            if {abs($y - $other) < 1.0} { set clear 0 }
        }
        if {$clear} { return $y }
    }
    error "no room to join the two trunks at x = $xl and $xr"
}

foreach net $shared {
    set xl [dict get $left_trunks $net]
    set xr [dict get $right_trunks $net]
    set left_ys [dict get $reach "left $net"]
    set right_ys [dict get $reach "right $net"]
    set low [expr {max([tcl::mathfunc::min {*}$left_ys], [tcl::mathfunc::min {*}$right_ys])}]
    set high [expr {min([tcl::mathfunc::max {*}$left_ys], [tcl::mathfunc::max {*}$right_ys])}]
    set y [crossing $xl $xr [expr {min($low, $high)}] [expr {max($low, $high)}] $taken [expr {$cc_top + 1.7}]]
    lappend taken $y
    foreach x [list $xl $xr] {
        stack 1 3 $x $y
        bar $net $y [expr {$x - 0.2}] [expr {$x + 0.2}]
    }
    hwire metal3 $y $xl $xr 0.4
    dict lappend reach "left $net" $y
    dict lappend reach "right $net" $y
}

# trunks and port labels; nets that share a track must not meet
set drawn {}
foreach track $tracks {
    lassign $track side net x width
    if {![dict exists $reach "$side $net"]} {
        error "the $side trunk of $net reaches nothing"
    }
    set ys [dict get $reach "$side $net"]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    foreach other $drawn {
        lassign $other xo yo1 yo2 net_o
        if {$xo == $x && $y1 < $yo2 + 0.3 && $yo1 < $y2 + 0.3} {
            error "the trunks of $net and $net_o meet at x = $x"
        }
    }
    lappend drawn [list $x $y1 $y2 $net]
    vwire metal1 $x $y1 $y2 $width
    if {$net in $ports && ![info exists labelled($net)]} {
        label_port $net metal1 $x [ongrid [expr {($y1 + $y2) / 2.0}]]
        set labelled($net) 1
    }
}
foreach net $ports {
    if {![info exists labelled($net)]} {
        error "port $net has no trunk"
    }
}

check_bars
write_cell ota build/layout
select top cell
set bounds [box values]
puts "OTA [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] x [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}] um"
quit -noprompt
