source [file join [file dirname [info script]] draw.tcl]

load nswitch

# xn with its gate contact above the channel only; its strips sit at x = -0.22 (a) and 0.22 (b),
# its diffusion from y = -1.155 to 0.845 and its gate contact at y = 1.12
place_device nfet_01v8 2 0.15 1 0 0 botc 0
set middle -0.155

# substrate tap below the channel
set tap -2.0
foreach {layer half} {psd 0.205 psc 0.085 locali 0.165 mcon 0.085 metal1 0.145} {
    rect $layer [expr {-0.8 - $half}] [expr {$tap - $half}] [expr {0.8 + $half}] [expr {$tap + $half}]
}

# a to the left, b to the right, en above
hwire metal1 $middle -1.2 -0.22 0.3
hwire metal1 $middle 0.22 1.2 0.3
vwire metal1 0 1.005 1.8 0.29

label_port a metal1 -1.0 $middle
label_port b metal1 1.0 $middle
label_port en metal1 0 1.6
label_port vss metal1 0 [expr {$tap + 0.12}]

write_cell nswitch build/layout
select top cell
set bounds [box values]
puts "nswitch [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] x [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}] um"
quit -noprompt
