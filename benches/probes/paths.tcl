#!/usr/bin/env tclsh
# Usage: tclsh benches/probes/paths.tcl [FOLDER]
# Splits group A's charge per cycle by path, from the tables that benches/probes/paths.sp
# writes: what each path carries in the leading and the lagging train, and the difference,
# which is the group's share of the charge gain (ideally its units' current times 1 ns).

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches waveform.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set params [read_params $folder/function.par start window cycles windows]
set table [read_table $folder/paths.dat load up_units up_out up_idle dn_units dn_out dn_idle]
dict with params {}
set times [dict get $table scale]

# UP currents are taken into OUT and IDLE, DN currents out of them; both trains count
# the charge over the window and its tail, per cycle.
proc per_cycle {name begin} {
    upvar times times table table window window cycles cycles
    return [expr {1e15 * [integrate $times [dict get $table $name] $begin [expr {$begin + $window}]] / $cycles}]
}
set phases [numbered $params $folder/function.par phase $windows]
set phase [lindex $phases 0]
set lead $start
set lag [expr {$start + [lsearch -exact -real $phases [expr {-$phase}]] * $window}]
if {$phase <= 0 || $lag < $start} { fail "function.par: the first window does not lead, or no window lags" }
foreach name {load up_units up_out up_idle dn_units dn_out dn_idle} {
    set first [per_cycle $name $lead]
    set second [per_cycle $name $lag]
    figure ${name}_lead_fc $first
    figure ${name}_lag_fc $second
    figure ${name}_step_ua [expr {1e-15 * ($first - $second) / $phase * 1e6}]
}
figure gain_ua [expr {1e-15 * ([per_cycle load $lead] - [per_cycle load $lag]) / (2.0 * $phase) * 1e6}]
