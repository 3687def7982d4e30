#!/usr/bin/env tclsh
# Usage: tclsh benches/probes/history.tcl [FOLDER]
# The charge per cycle of each 80 ns window that benches/probes/window_history.sp runs,
# with the window before it, and the gains taken from windows of each history.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches waveform.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set table [read_table $folder/history.dat current]
set times [dict get $table scale]
set kinds {zero lead zero lag zero lead lag lead lag zero}
set phase 100e-12

set index 0
foreach kind $kinds previous [linsert [lrange $kinds 0 end-1] 0 start] {
    set begin [expr {$index * 80e-9}]
    set charge [expr {1e15 * [integrate $times [dict get $table current] $begin [expr {$begin + 80e-9}]] / 4}]
    if {$index > 0} {
        figure q_${kind}_after_${previous}_fc $charge
        lappend charges($kind,$previous) $charge
    }
    incr index
}
proc mean {values} { return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}] }
set lead_lag [mean $charges(lead,lag)]
set lag_lead [mean $charges(lag,lead)]
set lead_zero [mean $charges(lead,zero)]
set lag_zero [mean $charges(lag,zero)]
set zero_lead [mean $charges(zero,lead)]
set zero_lag [mean $charges(zero,lag)]
figure gain_alternating_ua [expr {1e-15 * ($lead_lag - $lag_lead) / (2 * $phase) * 1e6}] "(lead after lag, lag after lead)"
figure gain_from_zero_ua [expr {1e-15 * ($lead_zero - $lag_zero) / (2 * $phase) * 1e6}] "(lead and lag each after a zero window)"
figure gain_up_from_zero_ua [expr {1e-15 * ($lead_zero - 0.5 * ($zero_lead + $zero_lag)) / $phase * 1e6}]
figure gain_dn_from_zero_ua [expr {1e-15 * (0.5 * ($zero_lead + $zero_lag) - $lag_zero) / $phase * 1e6}]
