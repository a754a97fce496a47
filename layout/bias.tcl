# devices as in the bias subcircuit: model, total width (um), length (um), fingers
set sizes {
    xnref  {nfet_01v8 4 4 1}
    xnp    {nfet_01v8 16 4 4}
    xnt    {nfet_01v8 4 4 1}
    xpb    {pfet_01v8 32 4 4}
    xpn    {pfet_01v8 32 4 4}
    xpcg   {pfet_01v8 8 4 1}
    xpcas  {pfet_01v8 8 4 1}
    xp5r   {pfet_01v8 10 0.5 2}
    xpxr   {pfet_01v8 4 0.25 1}
    xnbc   {nfet_01v8 55 0.15 11}
    xnb    {nfet_01v8 16 4 4}
    xncg   {nfet_01v8 15 0.15 3}
    xncgb  {nfet_01v8 1 2.6 1}
    xncas  {nfet_01v8 4 0.5 1}
    xncasb {nfet_01v8 1 3.2 1}
    xrbn   {nfet_01v8_lvt 1 1 1}
}
# high-resistance poly: width, length (um)
set resistors {
    xrcg {0.35 30}
}
# capacitors: width, length (um)
set capacitors {
    xcbp {60 60}
    xcbn {60 60}
    xccg {60 60}
    xcbt {30 30}
}

source [file join [file dirname [info script]] draw.tcl]

# pmos mirror of vbp, the tail replica's source, and the replica's input device in a well of its own
foreach name {xpn xpcg xpcas} {
    same_unit xpb $name
}
set vbp_units [shared_source vdd [list \
    [list vbp vbp [fingers xpb]] [list vbp vbnd [fingers xpn]] \
    [list vbp vcgd [fingers xpcg]] [list vbp vcasn [fingers xpcas]]]]
set pmos_block [plan_block [concat \
    [plan_rows xpb [rows_of $vbp_units [expr {([llength $vbp_units] + 1) / 2}] vdd]] \
    [plan_rows xp5r [single_rows xp5r vbt vdd xr 1 vdd]]] vdd]
set replica_block [plan_block [plan_rows xpxr [single_rows xpxr vss xr vbt 1 xr]] xr]

# nmos mirror of iref, and beside it the source of the vbn diode below its cascode
same_unit xnp xnref
same_unit xnp xnt
same_unit xnp xnb
set iref_units [shared_source vss [list \
    [list iref vbp [fingers xnp]] [list iref iref [fingers xnref]] [list iref vbt [fingers xnt]]]]
lappend iref_units [finger_run vbnd vss nbm [fingers xnb]]
set mirror_block [plan_block [plan_rows xnp [rows_of $iref_units 100 vss]] vss]

# the cascode of the vbn diode and the vcg and vcasn diodes
same_unit xnbc xncg
set cascode_row [concat [list [dummy vss]] [finger_run vcgd nbm vbnd [fingers xnbc]] \
    [finger_run vcgd cgm vcgd [fingers xncg]] [list [dummy vss]]]
set cascode_block [plan_block [concat \
    [plan_rows xnbc [list $cascode_row]] \
    [plan_rows xncas [single_rows xncas vcasn casm vcasn 1 vss]]] vss]

# triode devices: the feet of the vcg and vcasn stacks, and the vbn line filter
set triode_block [plan_block [concat \
    [plan_rows xncgb [single_rows xncgb vcgd vss cgm 1 vss]] \
    [plan_rows xncasb [single_rows xncasb vcasn vss casm 1 vss]] \
    [plan_rows xrbn [single_rows xrbn vdd vbn vbnd 1 vss]]] vss]

# xrcg, laid flat in its own guard ring; one end leaves above the ring, the other along its axis
proc plan_resistor {} {
    global resistors
    lassign [dict get $resistors xrcg] width length
    if {$width != 0.35} {
        error "xrcg is drawn with the kit's 0.35 um high-resistance poly"
    }
    return [dict create width [ongrid [expr {$length + 6.0}]] height 4.6 ring_net vss nets {vcgd vcg}]
}

proc draw_resistor {block x0 y0 trunks} {
    global resistors generated
    lassign [dict get $resistors xrcg] width length
    set xc [expr {$x0 + [dict get $block width] / 2.0}]
    set yc [expr {$y0 + [dict get $block height] / 2.0}]
    incr generated
    set name "r$generated"
    box values 0 0 0 0
    ring p $x0 $y0 [expr {$x0 + [dict get $block width]}] [expr {$y0 + [dict get $block height]}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $length guard 0
    select cell $name
    rotate 90
    set bounds [box values]
    set bw [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set bh [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {[units_of $xc] - $bw / 2}]i [expr {[units_of $yc] - $bh / 2}]i
    select clear

    # the end contacts are centred 1 um beyond each end of the body
    set reach [expr {$length / 2.0 + 1.0}]
    set ends {}
    set xt [dict get $trunks vcg]
    set xe [expr {$xc + $reach * ($xt > $xc ? 1 : -1)}]
    via 1 $xe $yc
    bar vcg $yc [expr {min($xe, $xt) - 0.2}] [expr {max($xe, $xt) + 0.2}]
    via 1 $xt $yc
    lappend ends [list vcg $xt $yc]
    set xt [dict get $trunks vcgd]
    set xe [expr {$xc - $reach * ($xt > $xc ? 1 : -1)}]
    set yb [expr {$yc + 1.5}]
    via 1 $xe $yc
    vwire metal2 $xe [expr {$yc - 0.18}] [expr {$yb + 0.2}] 0.26
    bar vcgd $yb [expr {min($xe, $xt) - 0.2}] [expr {max($xe, $xt) + 0.2}]
    via 1 $xt $yb
    lappend ends [list vcgd $xt $yb]
    return $ends
}
set resistor_block [plan_resistor]
dict set resistor_block draw draw_resistor

# floorplan: one column of blocks left of a channel of metal1 trunks, the capacitors over them
# in two rows that meet above the channel's right edge, both rows brought out into a strip
# between them
set gap 1.5
set column {triode_block cascode_block mirror_block resistor_block replica_block pmos_block}
set top [stack_column $column 0.0 $gap]
set spans [spans $column]

# nets of the capacitors on the left of the channel come before those on the right
set left_nets {vbt vbp vdd}
set right_nets {vss vbn vcg}
set others [lsort [lmap net [dict keys $spans] {expr {$net in $left_nets || $net in $right_nets ? [continue] : $net}}]]
set order [concat [assign_tracks $spans $others] [lmap net $left_nets {list $net}] [lmap net $right_nets {list $net}]]
set track_width {vdd 0.8 vss 0.8}
set x 1.0
set trunks {}
set tracks {}
foreach nets $order {
    set width 0.4
    foreach net $nets {
        if {[dict exists $track_width $net]} { set width [dict get $track_width $net] }
    }
    set x [expr {$x + $width / 2.0}]
    foreach net $nets {
        dict set trunks $net [ongrid $x]
        lappend tracks [list $net [ongrid $x] $width]
    }
    set x [expr {$x + $width / 2.0 + 0.25}]
}
set channel_right [ongrid [expr {$x + 0.2}]]

# blocks
load bias
foreach name $column {
    upvar #0 $name block
    set x0 [expr {-[dict get $block width]}]
    foreach {net y} [place_block $name $x0 [dict get $place $name y] $trunks] {
        dict lappend reach $net $y
    }
}

# capacitors
proc units_across {name} {
    global capacitors
    lassign [dict get $capacitors $name] width length
    return [expr {int(ceil($width / 30.0 - 1e-9))}]
}

proc footprint {name} {
    global capacitors
    lassign [dict get $capacitors $name] width length
    set nx [units_across $name]
    return [expr {$width + 3.06 * $nx - 1.2}]
}

set low [ongrid [expr {$top + 1.0}]]
set high [ongrid [expr {$low + 7.0}]]
foreach name {xcbt xcbp xccg xcbn} top_net {vbt vbp vcg vbn} bottom_net {vdd vdd vss vss} \
    side {top bottom top bottom} edge [list $low $high $low $high] where {left left right right} {
    set width [footprint $name]
    set x [expr {$channel_right + ($where eq "left" ? -1 : 1) * ($width / 2.0 + 0.6)}]
    set cap [place_capacitor [capacitor_area $name] $width $x $edge $side]
    foreach landing [connect_capacitor $cap $top_net $bottom_net $trunks] {
        lassign $landing net y
        dict lappend reach $net $y
    }
}

# trunks and port labels
set ports {vdd vss iref vbt vbp vbn vcasn vcg}
foreach track $tracks {
    lassign $track net x width
    if {![dict exists $reach $net]} {
        error "the trunk of $net reaches nothing"
    }
    set ys [dict get $reach $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    vwire metal1 $x $y1 $y2 $width
    if {$net in $ports} {
        label_port $net metal1 $x [ongrid [expr {($y1 + $y2) / 2.0}]]
    }
}
foreach net $ports {
    if {![dict exists $trunks $net]} {
        error "port $net has no trunk"
    }
}

check_bars
write_cell bias build/layout
select top cell
set bounds [box values]
puts "BIAS [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] x [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}] um"
quit -noprompt
