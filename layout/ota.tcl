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
    xm6  {nfet_01v8 60 0.5 6}
    xm7  {pfet_01v8 360 4 45}
    xpdf {pfet_01v8 4 0.5 1}
    xpd  {nfet_01v8 4 0.15 1}
}
# capacitors: width, length (um)
set capacitors {
    xcf {45 45}
    xcc {50 50}
}

source [file join [file dirname [info script]] draw.tcl]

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

# current sources of the output stage and of the buffer, interleaved
same_unit xm7 xm10
set load_units [shared_source vdd [list [list vbp out [fingers xm7]] [list vbpf n1 [fingers xm10]]]]
set load_rows [cut_rows $load_units [split_even [expr {[fingers xm7] + [fingers xm10]}] 6] vdd]
set load_block [plan_block [plan_rows xm7 $load_rows] vdd right]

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

# current buffer, its current source, the output device and the power-down switches
set source_block [plan_block [plan_rows xm9 [single_rows xm9 vbn vss na 3 vss]] vss right]
set buffer_block [plan_block [plan_rows xm8 [single_rows xm8 vcg na n1 1 vss]] vss]
set output_block [plan_block [plan_rows xm6 [single_rows xm6 n1 vss out 1 vss]] vss]
set pd_block [plan_block [plan_rows xpd [single_rows xpd pd vss n1 1 vss]] vss]
set pdf_block [plan_block [plan_rows xpdf [single_rows xpdf pdb vdd vbpf 1 vdd]] vdd]

# xrf: one narrow finger whose strips leave past narrowed gate contacts
proc plan_resistor {} {
    lassign [size xrf] width length count
    if {$count != 1} {
        error "xrf is drawn as a single finger"
    }
    set reach [expr {$length / 2.0 + 0.29}]
    return [dict create width [ongrid [expr {2 * $reach + 1.4}]] height [ongrid [expr {2 * 1.9 + 1.1}]] ring_net vss nets {vbp vbpf vdd}]
}

proc draw_resistor {block x0 y0 trunks} {
    lassign [size xrf] width length count
    set xc [expr {$x0 + [dict get $block width] / 2.0}]
    set yc [expr {$y0 + [dict get $block height] / 2.0 - 0.3}]
    ring p $x0 $y0 [expr {$x0 + [dict get $block width]}] [expr {$y0 + [dict get $block height]}]
    place_device [device_model xrf] $width $length 1 $xc $yc polycov 50 viagate 50
    set strip [expr {$length / 2.0 + 0.145}]
    set pad [expr {$width / 2.0 + [gate_offset [device_model xrf]]}]
    set ends {}
    foreach {net x y from} [list \
        vbp [expr {$xc - $strip}] [expr {$yc - 1.3}] [expr {$yc - $width / 2.0}] \
        vbpf [expr {$xc + $strip}] [expr {$yc + 1.3}] [expr {$yc + $width / 2.0}] \
        vdd $xc [expr {$yc + 1.9}] [expr {$yc + $pad}]] {
        vwire metal1 $x $from [expr {$y + ($y > $yc ? 0.13 : -0.13)}] 0.23
        via 1 $x $y
        set xt [dict get $trunks $net]
        bar $net $y [expr {min($x, $xt) - 0.2}] [expr {max($x, $xt) + 0.2}]
        via 1 $xt $y
        lappend ends [list $net $xt $y]
    }
    return $ends
}
set resistor_block [plan_resistor]

# floorplan: two columns of blocks on either side of a channel of metal1 trunks.
# blocks reach the trunks with metal2 bars; a net used on both sides has a trunk on each side,
# joined across the channel in metal3, so that no bar from one side crosses one from the other.
# xcc spans the foot of both columns, well below the input pair. the buffer rather than its
# source sits under it, which keeps the out plate off the vbn gates. xpdf sits above xrf, as
# its well next to the load block's would stand 0.7 um off it, under the 1.27 um spacing.
set gap 1.5
set left_column {buffer_block source_block load_block resistor_block pdf_block}
set right_column {output_block pd_block mirror_block pair_block tail_block}
set shared {vdd out n1 vss}

# both columns start high enough to leave room below them for xcc's connections
stack_column $left_column 4.0 $gap
stack_column $right_column 4.0 $gap

set left_spans [spans $left_column]
set right_spans [spans $right_column]

# a port that no device uses still gets its labelled trunk, for the comparison to find
set ports {vdd vss inp inn out vbt vbp vbn vcasn vcg pd pdb}
set reach {}
foreach net $ports {
    if {![dict exists $left_spans $net] && ![dict exists $right_spans $net]} {
        dict set right_spans $net {0.0 1.0}
        dict set reach "right $net" {0.0 1.0}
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
set left_only [lsort [lmap net [dict keys $left_spans] {expr {$net in $shared ? [continue] : $net}}]]
set right_only [lsort [lmap net [dict keys $right_spans] {expr {$net in $shared ? [continue] : $net}}]]

# track order across the channel, left to right
set order [concat \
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
set right_edge [ongrid [expr {$x + 0.7}]]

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

# capacitors
foreach side {left right} {
    set ${side}_width 0.0
    foreach name [set ${side}_column] {
        set ${side}_width [expr {max([set ${side}_width], [dict get [set $name] width])}]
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

# xcf over the current sources, so that its vdd plate shields their gates, as high as the block
# allows; brought out below it where no bar passes the two trunks
set load_y [dict get $place load_block y]
set load_width [dict get $load_block width]
set cf_height [capacitor_height [capacitor_area xcf] $load_width]
set edge [ongrid [expr {$load_y + [dict get $load_block height] - 0.2 - $cf_height}]]
while {![clear_at [dict get $left_trunks vbpf] [expr {$edge - 1.9}]]
        || ![clear_at [dict get $left_trunks vdd] [expr {$edge - 2.9}]]} {
    set edge [ongrid [expr {$edge - 0.05}]]
    if {$edge - 3.5 < $load_y} {
        error "no room below xcf for its connections"
    }
}
set cf [place_capacitor [capacitor_area xcf] $load_width [expr {-$load_width / 2.0}] $edge bottom]
set taken {}
foreach landing [connect_capacitor $cf vbpf vdd $left_trunks] {
    lassign $landing net y
    dict lappend reach "left $net" $y
    lappend taken $y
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

# trunks and port labels
foreach track $tracks {
    lassign $track side net x width
    if {![dict exists $reach "$side $net"]} {
        error "the $side trunk of $net reaches nothing"
    }
    set ys [dict get $reach "$side $net"]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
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
