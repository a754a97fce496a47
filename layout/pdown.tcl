# devices as in the pdown subcircuit: model, total width (um), length (um), fingers
set sizes {
    xpk1    {nfet_01v8 4 0.15 1}
    xpk2    {nfet_01v8 4 0.15 1}
    xvg1    {nfet_01v8 1 0.15 1}
    xvg2    {nfet_01v8 1 0.15 1}
    xinvn   {nfet_01v8 1 0.15 1}
    xholdna {nfet_01v8 1 0.15 1}
    xholdnb {nfet_01v8 1 0.15 1}
    xrdyr   {nfet_01v8 0.42 0.15 1}
    xrdyn   {nfet_01v8 3 4 1}
    xslow1n {nfet_01v8 0.42 1 1}
    xslow2n {nfet_01v8 1.26 1 1}
    xpdd1n  {nfet_01v8 0.42 1 1}
    xpdd2n  {nfet_01v8 0.42 1 1}
    xciref  {nfet_01v8 1 0.5 1}
    xcvbn   {nfet_01v8 1 0.5 1}
    xcvcg   {nfet_01v8 1 0.5 1}
    xcvcas  {nfet_01v8 1 0.5 1}
    xholdpa {pfet_01v8 1 0.15 1}
    xholdpb {pfet_01v8 1 0.15 1}
    xslow1p {pfet_01v8 0.84 1 1}
    xslow2p {pfet_01v8 2.52 1 1}
    xinvp   {pfet_01v8 2 0.15 1}
    xpdd1p  {pfet_01v8 0.84 1 1}
    xpdd2p  {pfet_01v8 0.84 1 1}
    xcvbt   {pfet_01v8 1 0.5 1}
    xrdyp   {pfet_01v8 8 4 1}
    xcvbp   {pfet_01v8 40 0.5 8}
}

source [file join [file dirname [info script]] draw.tcl]

# a strip that needs no trunk: a supply strip at a row's end, which draw_block ties to the
# ring in metal1, or the shared diffusion inside a series pair. fingers under 1 um have room
# for one bar only, so their supply goes to the ring.
proc off_trunk {row net} {
    set strips {}
    foreach strip [dict get $row strips] {
        lassign $strip sx name active
        lappend strips [list $sx $name [expr {$active && $name ne $net}]]
    }
    dict set row strips $strips
    dict set row bars [lmap name [dict get $row bars] {expr {$name eq $net ? [continue] : $name}}]
    return $row
}

proc row {name fingers {local {}}} {
    set plan [lindex [plan_rows $name [list $fingers]] 0]
    foreach net $local {
        set plan [off_trunk $plan $net]
    }
    return $plan
}

# nmos, the parking switches and virtual-ground holds at the foot, next to the integrators.
# the wake detector sits at the boundary with the pmos block, to keep its weak ready node short.
foreach {first second} {xpk1 xpk2 xvg1 xvg2 xinvn xholdna xholdna xholdnb
        xslow1n xpdd1n xslow1n xpdd2n xciref xcvbn xciref xcvcg xciref xcvcas} {
    same_unit $first $second
}
set nmos_block [plan_block [list \
    [row xpk1 [concat [finger_run hold v1 vsg 1] [finger_run hold vsg vout 1]]] \
    [row xvg1 [finger_run hold vg1 vcm 1]] \
    [row xvg2 [finger_run hold vcm vg2 1]] \
    [row xslow2n [finger_run holdb vss holdn1 1] vss] \
    [row xslow1n [finger_run hold vss holdb 1] vss] \
    [row xpdd1n [finger_run pd vss pddb 1] vss] \
    [row xpdd2n [finger_run pddb vss pdd 1] vss] \
    [row xciref [concat [finger_run pdd vss iref 1] [finger_run pdd vbn vss 1]] vss] \
    [row xcvcg [concat [finger_run pdd vss vcg 1] [finger_run pdd vcasn vss 1]] vss] \
    [row xrdyn [finger_run iref vss ready 1] vss] \
    [row xrdyr [finger_run pd vss ready 1] vss] \
    [row xinvn [concat [finger_run pd vss pdb 1] [finger_run pdb hold holdm 1] [finger_run ready holdm vss 1]] {vss holdm}]] vss right]

# pmos, xcvbp at the head next to the bias ports
foreach {first second} {xholdpa xholdpb xslow1p xpdd1p xslow1p xpdd2p} {
    same_unit $first $second
}
set pmos_block [plan_block [list \
    [row xholdpa [concat [finger_run pdb hold vdd 1] [finger_run ready vdd hold 1]]] \
    [row xrdyp [finger_run vbp vdd ready 1] vdd] \
    [row xslow1p [finger_run hold vdd holdb 1] vdd] \
    [row xslow2p [finger_run holdb vdd holdn1 1] vdd] \
    [row xpdd2p [finger_run pddb vdd pdd 1] vdd] \
    [row xpdd1p [finger_run pd vdd pddb 1] vdd] \
    [row xinvp [finger_run pd vdd pdb 1] vdd] \
    [row xcvbt [finger_run pddb vdd vbt 1] vdd] \
    [row xcvbp [finger_run pdb vdd vbp [fingers xcvbp]]]] vdd right]

# floorplan: one column of blocks left of a channel of metal1 trunks. the ports' trunks run
# out to the foot (the integrators' side) or the head (the bias side) of the cell.
set gap 1.5
set column {nmos_block pmos_block}
set top [stack_column $column 0.0 $gap]
# magic puts a label that lies over metal2 on the metal2, so the ports' trunks reach 0.7 um
# past the rings, clear of the rings' metal2 ties
set foot -0.7
set head [expr {$top + 0.7}]
set foot_ports {vss v1 vout vsg vg1 vg2 vcm pddb holdn1}
set head_ports {vdd pd iref vbt vbp vbn vcasn vcg}
set spans [spans $column]
foreach net $foot_ports {
    dict set spans $net [list $foot [lindex [dict get $spans $net] 1]]
}
foreach net $head_ports {
    dict set spans $net [list [lindex [dict get $spans $net] 0] $head]
}

set track_width {vdd 0.8 vss 0.8}
set x 1.0
set trunks {}
set tracks {}
foreach nets [assign_tracks $spans [dict keys $spans]] {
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

# blocks
load pdown
set reach {}
foreach name $column {
    upvar #0 $name block
    foreach {net y} [place_block $name [expr {-[dict get $block width]}] [dict get $place $name y] $trunks] {
        dict lappend reach $net $y
    }
}

# trunks, and port labels at their ends on the cell's edge
foreach track $tracks {
    lassign $track net x width
    set ys [dict get $reach $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$net in $foot_ports} {
        set y1 $foot
        label_port $net metal1 $x [expr {$foot + 0.2}]
    }
    if {$net in $head_ports} {
        set y2 $head
        label_port $net metal1 $x [expr {$head - 0.2}]
    }
    vwire metal1 $x $y1 $y2 $width
}

check_bars
write_cell pdown build/layout
select top cell
set bounds [box values]
puts "pdown [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] x [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}] um"
quit -noprompt
