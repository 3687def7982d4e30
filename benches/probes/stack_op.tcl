#!/usr/bin/env tclsh
# Usage: tclsh benches/probes/stack_op.tcl [CORNER ...]
# Operating point of the core's stack with UP and DN held on and OUT forced, at the range
# ends, on the schematic: V_DS, V_dsat and their difference for a unit, a switch and a
# cascode of group A's OUT path and of the replica, each side. The corner headers come from
# the dc bench's run folders, which signoff sim writes under build/probes/stack_op.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source [file join $root benches probes corner_header.tcl]
set folder [file join $root build probes stack_op]
file mkdir $folder

# device instance, its model, and the row it stands for
set devices {
    up_unit      xmua1   sky130_fd_pr__pfet_01v8_lvt
    up_switch    xmusoa1 sky130_fd_pr__pfet_01v8
    up_cascode   xmucoa1 sky130_fd_pr__pfet_01v8_lvt
    up_r_unit    xmur    sky130_fd_pr__pfet_01v8_lvt
    up_r_cascode xmurc   sky130_fd_pr__pfet_01v8_lvt
    dn_unit      xmda1   sky130_fd_pr__nfet_01v8
    dn_switch    xmdsoa1 sky130_fd_pr__nfet_01v8
    dn_cascode   xmdcoa1 sky130_fd_pr__nfet_01v8
    dn_r_unit    xmdr    sky130_fd_pr__nfet_01v8
    dn_r_cascode xmdrc   sky130_fd_pr__nfet_01v8
}
set corners {
    tt      signoff/opatrak.toml
    ss_cold signoff/opatrak.toml
    ff_hot  signoff/opatrak.toml
    sf      signoff/opatrak_skewed.toml
    fs      signoff/opatrak_skewed.toml
}

puts [format "%-8s %-6s %-13s %8s %8s %8s" corner out device vds_mv vdsat_mv margin_mv]
foreach {corner config} $corners {
    if {[llength $argv] && $corner ni $argv} continue
    # CORNER HEADER
    lassign [corner_header $config $corner [file join $folder $corner]] bench header supply

    foreach out [list 0.4 0.5 [expr {$supply - 0.5}] [expr {$supply - 0.4}]] {
        # DECK
        set prints {}
        foreach {name instance model} $devices {
            foreach parameter {vds vdsat} {
                lappend prints "@m.xdut.xpump.xcore.$instance.m$model\[$parameter\]"
            }
        }
        set deck [open $bench/stack_op.sp w]
        puts $deck "$header.include cells.spice\n.include [file join $root cells opatrak.spice]"
        puts $deck ".param sel=0\nVDD vdd 0 {vdd}\nIREF vdd iref 20u\nVUP up 0 {vdd}\nVDN dn 0 {vdd}\nVSEL sel 0 0"
        puts $deck "XDUT vdd 0 iref up dn sel out opatrak\nVOUT out 0 $out"
        puts $deck ".control\noption reltol=1e-6\nop\nprint [join $prints { }]\n.endc\n.end"
        close $deck

        # OPERATING POINT
        cd $bench
        set status [catch {exec ngspice -b stack_op.sp 2>@1} log]
        cd $root
        if {$status} { fail "ngspice failed at $corner, OUT $out: $log" }
        set values [dict create]
        foreach line [split $log \n] {
            if {[regexp {^@m\.xdut\.xpump\.xcore\.(\w+)\.m\w+\[(\w+)\] = (\S+)} $line -> instance parameter value]} {
                dict set values $instance $parameter $value
            }
        }
        foreach {name instance model} $devices {
            if {![dict exists $values $instance vds] || ![dict exists $values $instance vdsat]} {
                fail "no V_DS or V_dsat for $instance at $corner, OUT $out"
            }
            set vds [expr {abs([dict get $values $instance vds]) * 1000}]
            set vdsat [expr {abs([dict get $values $instance vdsat]) * 1000}]
            puts [format "%-8s %-6.2f %-13s %8.1f %8.1f %8.1f" $corner $out $name $vds $vdsat [expr {$vds - $vdsat}]]
        }
    }
}
