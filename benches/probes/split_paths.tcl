#!/usr/bin/env tclsh
# Usage: tclsh benches/probes/split_paths.tcl
# Writes build/probes/opatrak_core.spice, a copy of the core's schematic with zero-volt
# sources in group A of each side: at the units' source, at the drains of the OUT-path
# cascodes and at the drains of the IDLE-path cascodes. Generated; not to be edited.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set channel [open $root/cells/opatrak_core.spice]
set lines [split [read $channel] \n]
close $channel

# node to rename, by instance name and terminal index (0 is the drain)
set renames {
    {^XMUA[12]$}   2 vddua
    {^XMDA[12]$}   2 vssda
    {^XMUCOA[12]?$} 0 outua
    {^XMUCIA[12]?$} 0 idleua
    {^XMDCOA[12]?$} 0 outda
    {^XMDCIA[12]?$} 0 idleda
}
set senses {
    "VSUNITA VDD vddua 0"
    "VSDNITA vssda VSS 0"
    "VSUOUTA outua OUTU 0"
    "VSDOUTA OUTD outda 0"
    "VSUIDLEA idleua IDLE 0"
    "VSDIDLEA IDLE idleda 0"
}

set found 0
set output {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    foreach {pattern terminal node} $renames {
        if {[regexp $pattern $name]} {
            lset words [expr {$terminal + 1}] $node
            set line [join $words " "]
            incr found
        }
    }
    if {[string match ".ends*" $line]} {
        lappend output "* PATH SENSES" {*}$senses
    }
    lappend output $line
}
if {$found != 12 && $found != 8} {
    puts stderr "split_paths: expected 12 devices of group A (8 where each path has one cascode), found $found"
    exit 1
}
file mkdir $root/build/probes
set channel [open $root/build/probes/opatrak_core.spice w]
puts -nonewline $channel [join $output \n]
close $channel
puts "split_paths: wrote build/probes/opatrak_core.spice"
