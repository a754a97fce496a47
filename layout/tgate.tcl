# devices as in the tgate subcircuit: model, total width (um), length (um), fingers
set sizes {
    xn     {nfet_01v8 10 0.15 2}
    xp     {pfet_01v8 20 0.15 10}
    xpwn   {nfet_01v8 0.42 0.15 1}
    xnwn   {nfet_01v8 0.42 0.15 1}
    xpwp   {pfet_01v8 0.42 0.15 1}
    xnwp   {pfet_01v8 0.42 0.15 1}
    xpwoff {nfet_01v8 0.42 0.15 1}
    xnwoff {pfet_01v8 0.42 0.15 1}
}

source [file join [file dirname [info script]] draw.tcl]

# lengths of the plan
set clear 0.505
set inset 1.4
set pitch 0.7
set apart 0.6

# the signal devices, one row each, centred on y = 0
set xn_row [lindex [plan_rows xn [list [finger_run en a b [fingers xn]]]] 0]
set xp_row [lindex [plan_rows xp [list [finger_run enb a b [fingers xp]]]] 0]

proc lower_bus {row x0} {
    set xs {}
    foreach gate [dict get $row gates] {
        lassign $gate fx net sides
        if {"bottom" in $sides} { lappend xs $fx }
    }
    return [ongrid [expr {$x0 + ([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
}

proc bus_height {row} {
    return [expr {[dict get $row pad] + 0.45}]
}

# two well switches on one source a, their gates joined to the signal device's lower bus;
# a leaves through a via between them
proc well_pair {first second centre y bus} {
    lassign [size $first] width length
    set model [device_model $first]
    set contact [expr {$width / 2.0 + [gate_offset $model]}]
    place_device $model $width $length 1 [expr {$centre - 0.55}] $y
    place_device [device_model $second] $width $length 1 [expr {$centre + 0.55}] $y
    rect metal1 [expr {$centre - 0.33}] [expr {$y - $width / 2.0}] [expr {$centre + 0.33}] [expr {$y + $width / 2.0}]
    foreach side {-1 1} {
        hwire metal1 [expr {$y + $side * $contact}] [expr {$centre - 0.695}] [expr {$centre + 0.695}] 0.23
    }
    vwire metal1 $centre [expr {$y + $contact}] $bus 0.23
}

# a gate contact left unwired still needs metal1 of the minimum area
proc contact_pad {x y} {
    hwire metal1 $y [expr {$x - 0.22}] [expr {$x + 0.22}] 0.23
}

# a via at (x, y) and a metal2 bar to the net's trunk
set reach {}
proc land {net x y} {
    global trunks reach
    set xt [dict get $trunks $net]
    via 1 $x $y
    bar $net $y [expr {min($x, $xt) - 0.2}] [expr {max($x, $xt) + 0.2}]
    via 1 $xt $y
    dict lappend reach $net $y
}

# p-well region: xn above its two well switches, in a ring of pw taps
set xn_x0 [expr {-[dict get $xn_row span] / 2.0}]
set xn_bus [lower_bus $xn_row $xn_x0]
set xn_pair [expr {-[bus_height $xn_row] - 0.7}]
set pw_left [expr {min($xn_x0, $xn_bus - 0.915) - $clear}]
set pw_right [expr {max(-$xn_x0 + $clear, $xn_bus + 1.77)}]
set pw_top [expr {[bus_height $xn_row] + $apart}]
set pw_bottom [expr {$xn_pair - 0.75 - $apart}]
set deep [list [expr {$pw_left - $inset}] [expr {$pw_bottom - $inset}] \
    [expr {$pw_right + $inset}] [expr {$pw_top + $inset}]]
lassign $deep deep_left deep_bottom deep_right deep_top

# trunks between the deep n-well and the n-well of xp, which must keep 4.5 um from it
set x [expr {$deep_right + 0.9}]
set trunks {}
foreach net {en a b pw enb nw} {
    dict set trunks $net [ongrid $x]
    set x [expr {$x + $pitch}]
}

# n-well region: xp above its two well switches, in a ring of nw taps
set nw_left [ongrid [expr {$deep_right + 4.55 + 0.4}]]
set xp_x0 [expr {$nw_left + $clear}]
set xp_bus [lower_bus $xp_row $xp_x0]
set xp_pair [expr {-[bus_height $xp_row] - 0.7}]
set nw_right [expr {$xp_x0 + [dict get $xp_row span] + $clear}]
set nw_top [expr {[bus_height $xp_row] + $apart}]
set nw_bottom [expr {$xp_pair - 0.75 - $apart}]

load tgate

foreach row [list $xn_row $xp_row] x0 [list $xn_x0 $xp_x0] {
    foreach end [draw_row $row $x0 0 $trunks] {
        lassign $end net xt y
        dict lappend reach $net $y
    }
}

# xpwn drains into the ring, xnwn leaves for the nw trunk
well_pair xpwn xnwn $xn_bus $xn_pair [expr {-[bus_height $xn_row]}]
hwire metal1 $xn_pair $pw_left [expr {$xn_bus - 0.77}] 0.23
hwire metal1 $xn_pair [expr {$xn_bus + 0.77}] [expr {$xn_bus + 1.3}] 0.23
vwire metal1 [expr {$xn_bus + 1.3}] [expr {$xn_pair - 0.75}] $xn_pair 0.23
land nw [expr {$xn_bus + 1.3}] [expr {$xn_pair - 0.75}]
land a $xn_bus $xn_pair

# deep n-well under the p-well region, tied to vdd through its n-well ring
rect dnwell {*}$deep
ring n {*}$deep
area [expr {$deep_left + 1.03}] [expr {$deep_bottom + 1.03}] [expr {$deep_right - 1.03}] [expr {$deep_top - 1.03}]
erase nwell

# the pw ring only after that: nwell painted over psd turns it into nsd
ring p $pw_left $pw_bottom $pw_right $pw_top
land pw $pw_right $pw_top
land pw $pw_right $pw_bottom

# xpwp leaves for the pw trunk, xnwp drains into the ring
well_pair xpwp xnwp $xp_bus $xp_pair [expr {-[bus_height $xp_row]}]
hwire metal1 $xp_pair [expr {$xp_bus - 1.3}] [expr {$xp_bus - 0.77}] 0.23
vwire metal1 [expr {$xp_bus - 1.3}] [expr {$xp_pair - 0.75}] $xp_pair 0.23
hwire metal1 $xp_pair [expr {$xp_bus + 0.77}] $nw_right 0.23
land pw [expr {$xp_bus - 1.3}] [expr {$xp_pair - 0.75}]
land a $xp_bus $xp_pair
ring n $nw_left $nw_bottom $nw_right $nw_top
land nw $nw_left $nw_top
land nw $nw_left $nw_bottom

# off-state ties below: xnwoff in an n-well hung from the deep n-well's ring, over its full
# width so that no edge of it faces the deep n-well; xpwoff in the substrate under the enb trunk
set off_y [expr {$deep_bottom - 1.5}]
set off_x [expr {$pw_right - 0.2}]
place_device [device_model xnwoff] {*}[lrange [size xnwoff] 0 1] 1 $off_x $off_y
rect nwell [expr {$deep_left - 0.4}] [expr {$off_y - 0.6}] [expr {$deep_right + 0.4}] [expr {$deep_bottom - 0.4}]
hwire metal1 $off_y [expr {$off_x - 0.9}] [expr {$off_x - 0.22}] 0.23
vwire metal1 [expr {$off_x - 0.9}] $off_y $deep_bottom 0.23
hwire metal1 $off_y [expr {$off_x + 0.22}] [expr {$off_x + 1.1}] 0.23
vwire metal1 [expr {$off_x + 1.1}] $off_y [expr {$off_y + 0.8}] 0.23
land nw [expr {$off_x + 1.1}] [expr {$off_y + 0.8}]
set contact [expr {0.21 + [gate_offset [device_model xnwoff]]}]
vwire metal1 $off_x [expr {$off_y - 0.95}] [expr {$off_y - $contact}] 0.23
land en $off_x [expr {$off_y - 0.95}]
contact_pad $off_x [expr {$off_y + $contact}]

set tie_x [dict get $trunks enb]
place_device [device_model xpwoff] {*}[lrange [size xpwoff] 0 1] 1 $tie_x $off_y
hwire metal1 $off_y [dict get $trunks pw] [expr {$tie_x - 0.22}] 0.23
dict lappend reach pw $off_y
set contact [expr {0.21 + [gate_offset [device_model xpwoff]]}]
dict lappend reach enb [expr {$off_y + $contact}]
contact_pad $tie_x [expr {$off_y - $contact}]

# substrate ring to vss
set vss_ring [list [expr {$deep_left - 0.85}] [expr {$off_y - 1.4}] [expr {$nw_right + 0.85}] \
    [expr {max($deep_top, $nw_top) + 0.85}]]
ring p {*}$vss_ring
hwire metal1 $off_y [expr {$tie_x + 0.22}] [expr {$tie_x + 0.6}] 0.23
vwire metal1 [expr {$tie_x + 0.6}] [lindex $vss_ring 1] $off_y 0.23

# trunks and port labels
dict for {net ys} $reach {
    set x [dict get $trunks $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    vwire metal1 $x $y1 $y2 0.4
}
label_port en metal1 [dict get $trunks en] 0
label_port enb metal1 [dict get $trunks enb] 0
label_port a metal1 [dict get $trunks a] -1.5
label_port b metal1 [dict get $trunks b] 1.5
label_port vdd metal1 [expr {$deep_left + 0.12}] 0
label_port vss metal1 [expr {[lindex $vss_ring 0] + 0.12}] 0

check_bars
write_cell tgate build/layout
select top cell
set bounds [box values]
puts "tgate [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] x [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}] um"
quit -noprompt
