#!/usr/bin/env tclsh
# Usage: tclsh benches/probes/charge_split.tcl CONFIG CORNER [VPOS]
# Each side's charge per pulse of 300 ps at 100 MHz (narrow) and at 25 MHz (narrow_25mhz),
# split into the units' current over the pulse (on-level times the time between the
# current's half-level crossings), the tail from 2 ns after the pin falls to the next
# pulse, and the switching charge, which is the rest. Runs the two benches through
# signoff sim on the extracted core and reads their tables.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches waveform.tcl]
if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: charge_split.tcl CONFIG CORNER \[VPOS\]"
    exit 2
}
lassign $argv config corner vpos
if {$vpos eq ""} { set vpos 0.5 }
cd $root

puts [format "%-13s %-4s %9s %9s %9s %9s" bench side total_fc units_fc switch_fc tail_fc]
foreach bench {narrow narrow_25mhz} {
    set run [file join $root build probes charge_split ${bench}_${corner}_$vpos]
    catch {exec signoff sim $config $bench --corner $corner --at vpos=$vpos --out $run 2>@1} output
    set folder [glob -nocomplain -type d [file join $run spec $bench ${corner}_vpos_*]]
    if {[llength $folder] != 1 || ![file exists [lindex $folder 0]/charge.dat]} {
        fail "no table from $bench at $corner, vpos $vpos: $output"
    }
    set folder [lindex $folder 0]
    set params [read_params $folder/charge.par vdd start stop cycles period up_level dn_level]
    set table [read_table $folder/charge.dat current supply out idle upcurrent dncurrent uppin dnpin]
    dict with params {}
    set times [dict get $table scale]

    foreach side {up dn} {
        set level [dict get $params ${side}_level]
        set current [dict get $table ${side}current]
        set edges [switching [string toupper $side] $times [dict get $table ${side}pin] $current \
            [expr {0.5 * $vdd}] [expr {0.5 * $level}] $start $stop]
        if {[llength $edges] != $cycles} { fail "[llength $edges] [string toupper $side] pulses in $cycles cycles" }
        foreach name {total units tail} { set part($name) 0.0 }
        foreach pulse $edges {
            lassign $pulse rise fall current_on current_off
            set part(total) [expr {$part(total) + [integrate $times $current $rise [expr {$rise + $period}]] / $cycles}]
            set part(units) [expr {$part(units) + $level * ($current_off - $current_on) / $cycles}]
            set part(tail) [expr {$part(tail) + [integrate $times $current [expr {$fall + 2e-9}] [expr {$rise + $period}]] / $cycles}]
        }
        set switch [expr {$part(total) - $part(units) - $part(tail)}]
        puts [format "%-13s %-4s %9.2f %9.2f %9.2f %9.2f" $bench [string toupper $side] \
            [expr {1e15 * $part(total)}] [expr {1e15 * $part(units)}] [expr {1e15 * $switch}] [expr {1e15 * $part(tail)}]]
    }
}
