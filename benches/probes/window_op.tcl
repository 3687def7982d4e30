#!/usr/bin/env tclsh
# Usage: tclsh benches/probes/window_op.tcl CONFIG CORNER
# Operating point of the replica amplifier's window reference with UP and DN held on and
# OUT forced to VDD/2, on the schematic: vgc, UPR against VDIO, and XMRB's V_DS, V_dsat
# and current. The corner header comes from the dc bench's run folder.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[llength $argv] != 2} {
    puts stderr "usage: window_op.tcl CONFIG CORNER"
    exit 2
}
lassign $argv config corner
cd $root
source [file join $root benches probes corner_header.tcl]

# CORNER HEADER
lassign [corner_header $config $corner [file join $root build probes window_op $corner]] bench header supply

# DECK
set device "@m.xdut.xpump.xamp.xmrb.msky130_fd_pr__nfet_01v8_lvt"
set deck [open $bench/window_op.sp w]
puts $deck "$header.include cells.spice\n.include [file join $root cells opatrak.spice]"
puts $deck ".param sel=0\nVDD vdd 0 {vdd}\nIREF vdd iref 20u\nVUP up 0 {vdd}\nVDN dn 0 {vdd}\nVSEL sel 0 0"
puts $deck "XDUT vdd 0 iref up dn sel out opatrak\nVOUT out 0 [expr {$supply / 2}]"
puts $deck ".control\noption reltol=1e-6\nop"
puts $deck "print v(xdut.xpump.xamp.vgc) v(xdut.xpump.upr) v(xdut.xpump.vdio) $device\[vds\] $device\[vdsat\] $device\[id\]"
puts $deck ".endc\n.end"
close $deck

# OPERATING POINT
cd $bench
set status [catch {exec ngspice -b window_op.sp 2>@1} log]
cd $root
if {$status} { fail "ngspice failed at $corner: $log" }
set names {v(xdut.xpump.xamp.vgc) vgc_mv v(xdut.xpump.upr) upr_mv v(xdut.xpump.vdio) vdio_mv}
foreach parameter {vds vdsat id} { lappend names "$device\[$parameter\]" xmrb_$parameter }
set found 0
foreach line [split $log \n] {
    foreach {vector name} $names {
        if {[string first "$vector = " $line] == 0} {
            set value [lindex $line end]
            set scale [expr {$name eq "xmrb_id" ? 1e6 : 1e3}]
            puts [format "%-10s %-12s %10.2f %s" $corner $name [expr {$value * $scale}] [expr {$name eq "xmrb_id" ? "uA" : "mV"}]]
            incr found
        }
    }
}
if {$found != 6} { fail "$found of 6 figures printed at $corner" }
