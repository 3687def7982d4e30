#!/usr/bin/env tclsh
# Usage: tclsh benches/probes/settling.tcl [FOLDER]
# From the table that benches/probes/settling.sp writes: group A's OUT-path current less
# its units' current (the part that comes from the nodes between them), and the OUT-path
# cascode's source less its value 0.9 ns into the pulse, at set times after each pulse's
# nominal 50 % point (2.05 ns into its cycle), averaged over the measured cycles.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches waveform.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set params [read_params $folder/charge.par start cycles period]
set table [read_table $folder/settling.dat up_units up_out dn_units dn_out up_source dn_source]
dict with params {}
set times [dict get $table scale]

foreach side {up dn} {
    foreach delay {200 300 400 600 800} {
        set excess 0.0
        set source 0.0
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            set edge [expr {$start + $cycle * $period + 2.05e-9}]
            set at [expr {$edge + 1e-12 * $delay}]
            set late [expr {$edge + 0.9e-9}]
            set excess [expr {$excess + [interpolate $times [dict get $table ${side}_out] $at] \
                - [interpolate $times [dict get $table ${side}_units] $at]}]
            set source [expr {$source + [interpolate $times [dict get $table ${side}_source] $at] \
                - [interpolate $times [dict get $table ${side}_source] $late]}]
        }
        figure ${side}_excess_${delay}ps_ua [expr {1e6 * $excess / $cycles}]
        figure ${side}_source_${delay}ps_mv [expr {1e3 * $source / $cycles}]
    }
}
