#!/usr/bin/env tclsh
# Usage: tclsh benches/model.tcl, as signoff's model bench (SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_DIR, SIGNOFF_VDD and optionally SIGNOFF_VPOS and SIGNOFF_SEL set)
# Characterises the pump's blocks at the run's corner, runs the real-number model in
# Icarus on the loop filter, and compares its charge per cycle with one transistor run of
# the same trains.

set root [pwd]
source [file join $root benches figures.tcl]

proc environment {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default ne ""} { return $default }
    fail "$name is not set"
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Runs a deck in the run folder. ngspice's exit status misses some failures, so its log
# is searched as well.
proc spice {name text} {
    write_file $::folder/$name.sp $text
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    set channel [open $::folder/$name.log]
    set log [read $channel]
    close $channel
    if {$status || [regexp -line {^(Error|ERROR|error).*$} $log found] || [regexp -line {^.*(singular matrix|Timestep too small|failed).*$} $log found]} {
        fail "$name.sp: [expr {[info exists found] ? $found : $message}] (see $name.log)"
    }
    return $log
}

proc format_pwl {points} {
    set lines {}
    set line "+"
    foreach {time value} $points {
        append line [format " %.6e %.6g" $time $value]
        if {[string length $line] > 200} {
            lappend lines $line
            set line "+"
        }
    }
    if {$line ne "+"} { lappend lines $line }
    return [join $lines \n]
}

# A pin's source: 100 ps edges centred on the given 50 % times, rising first
proc pin_pwl {edges vdd} {
    set points [list 0 0]
    foreach {rise fall} $edges {
        lappend points [expr {$rise - 50e-12}] 0 [expr {$rise + 50e-12}] $vdd
        lappend points [expr {$fall - 50e-12}] $vdd [expr {$fall + 50e-12}] 0
    }
    return [format_pwl $points]
}

# The UP and DN pins' sources, each through 1 kohm
proc pin_sources {up_edges dn_edges vdd} {
    return "* PULSES\nVUP upsource 0 pwl(\n[pin_pwl $up_edges $vdd] )\nRUP upsource up 1k\nVDN dnsource 0 pwl(\n[pin_pwl $dn_edges $vdd] )\nRDN dnsource dn 1k"
}

# Control lines for each mode, since ngspice does not put a variable into a file name
proc pulse_runs {name stop} {
    set lines {}
    foreach mode {0 1} {
        lappend lines "alterparam sel=$mode" reset "tran 10p $stop 0 20p" \
            "let up = v(upsource)" "let dn = v(dnsource)" "let iup = i(vsenseup)" "let idn = i(vsensedn)"
        if {$name eq "knees"} {
            lappend lines "let out = v(out)" "let hold = i(vhold)" "wrdata ${name}_sel$mode.dat up dn iup idn out hold"
        } else {
            lappend lines "wrdata ${name}_sel$mode.dat up dn iup idn"
        }
        lappend lines "destroy all"
    }
    return [join $lines \n]
}

proc sweep_runs {} {
    set lines {}
    foreach mode {0 1} {
        foreach side {up dn} upon {1 0} dnon {0 1} {
            lappend lines "alterparam sel=$mode" "alterparam upon=$upon" "alterparam dnon=$dnon" reset "destroy all" run \
                "let out = v(out)" "let current = i(vout)" "wrdata dc_fixed_sel${mode}_$side.dat out current"
        }
    }
    return [join $lines \n]
}

set folder [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set vdd [environment SIGNOFF_VDD]
set vpos [environment SIGNOFF_VPOS 0.5]
set sel [environment SIGNOFF_SEL 0]
if {$sel != 0 && $sel != 1} { fail "SIGNOFF_SEL must be 0 or 1, not $sel" }
set sel [expr {int($sel)}]
set setpoint [expr {0.5 + $vpos * ($vdd - 1.0)}]
set top [file join $root cells opatrak.spice]
cd $folder

set preamble [join [list \
    ".include $header" \
    ".include $netlist" \
    ".include $top" \
    "" \
    "* SUPPLY AND REFERENCE" \
    "VDD vdd 0 {vdd}" \
    "IREF vdd iref 20u" \
    "RREF vdd iref 10meg" \
    "" \
    "* CURRENT SELECT" \
    "VSEL selsource 0 {sel * vdd}" \
    "RSEL selsource sel 1k"] \n]

# PULSES OF ONE SIDE, OUT HELD
# The whole pump with OUT held at the set point by a source, in both modes. Slot 0 is
# quiet, then for each side a 1 ns pulse that is not measured and one pulse a slot for
# each width. Each side's first pulse after a long idle time takes back 15 to 20 fC more
# at turn-on (tt, first trial), so every measured pulse follows one of its own side a
# slot earlier, as in a 100 MHz train.
set slot 10e-9
set lead 2e-9
set widths {0.3e-9 0.5e-9 1e-9 2e-9 3e-9}
set count [llength $widths]
set up_edges {}
set dn_edges {}
foreach side {up dn} first [list 1 [expr {$count + 2}]] {
    set rise [expr {$first * $slot + $lead}]
    lappend ${side}_edges $rise [expr {$rise + 1e-9}]
    for {set index 0} {$index < $count} {incr index} {
        set rise [expr {($first + 1 + $index) * $slot + $lead}]
        lappend ${side}_edges $rise [expr {$rise + [lindex $widths $index]}]
    }
}
set stop [expr {(3 + 2 * $count) * $slot + 1e-9}]
set log [spice pulses "* Opatrak model: UP and DN pulses of one side at a time, OUT held
.param sel=0
$preamble

[pin_sources $up_edges $dn_edges $vdd]

* OUT HELD, SIDE CURRENTS SENSED
XDUT vdd 0 iref up dn sel out outu outd rep rep idle idle opatrak_open
VSENSEUP outu out 0
VSENSEDN out outd 0
VHOLD out 0 $setpoint

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-6
op
let gate = v(xdut.upg)
print gate
let replica = v(rep)
print replica
save v(upsource) v(dnsource) i(vsenseup) i(vsensedn)
[pulse_runs pulses $stop]
.endc
.end"]
if {![regexp -line {^gate\s*=\s*(\S+)} $log -> gate] || ![string is double -strict $gate]} { fail "pulses.log: no operating point of the UP gate" }
if {![regexp -line {^replica\s*=\s*(\S+)} $log -> replica] || abs($replica - $setpoint) > 5e-3} {
    fail "pulses.log: the replica drain is not held at the set point"
}

# KNEE PULSES
# With OUT near a side's rail its cascode leaves saturation and the units' joined drain
# follows OUT, taking charge that it gives back to IDLE after turn-off. Over a train IDLE
# stays within 50 mV of the set point while OUT swings (ff_hot, vpos 0, first trial), so
# here IDLE is held by a source and the buffer's output is left open. For each side, a
# 1 ns pulse that is not measured, then two runs of 1 ns pulses, one a slot, with OUT
# stepped at each slot's start to each level from the side's rail: IDLE stays at the set
# point in the first run and follows OUT in the second.
set levels {0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.6}
set level_count [llength $levels]
set side_slots [expr {1 + 2 * $level_count}]
set up_edges {}
set dn_edges {}
set hold [list 0 $setpoint]
set idle [list 0 $setpoint]
foreach side {up dn} first [list 1 [expr {1 + $side_slots}]] {
    set rise [expr {$first * $slot + $lead}]
    lappend ${side}_edges $rise [expr {$rise + 1e-9}]
    for {set index 0} {$index < 2 * $level_count} {incr index} {
        set begin [expr {($first + 1 + $index) * $slot}]
        set rise [expr {$begin + $lead}]
        lappend ${side}_edges $rise [expr {$rise + 1e-9}]
        set level [lindex $levels [expr {$index % $level_count}]]
        if {$side eq "up"} { set level [expr {$vdd - $level}] }
        lappend hold $begin [lindex $hold end] [expr {$begin + 100e-12}] $level
        lappend idle $begin [lindex $idle end] [expr {$begin + 100e-12}] [expr {$index >= $level_count ? $level : $setpoint}]
    }
    set begin [expr {($first + $side_slots) * $slot}]
    lappend hold $begin [lindex $hold end] [expr {$begin + 100e-12}] $setpoint
    lappend idle $begin [lindex $idle end] [expr {$begin + 100e-12}] $setpoint
}
set stop [expr {(1 + 2 * $side_slots) * $slot + 1e-9}]
spice knees "* Opatrak model: pulses of one side with OUT held near its rail, IDLE held
.param sel=0
$preamble

[pin_sources $up_edges $dn_edges $vdd]

* OUT AND IDLE HELD, SIDE CURRENTS SENSED
XDUT vdd 0 iref up dn sel out outu outd rep rep idle drive opatrak_open
VSENSEUP outu out 0
VSENSEDN out outd 0
VHOLD out 0 pwl(
[format_pwl $hold] )
VIDLE idle 0 pwl(
[format_pwl $idle] )

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-6
save v(upsource) v(dnsource) i(vsenseup) i(vsensedn) v(out) i(vhold)
[pulse_runs knees $stop]
.endc
.end"

# CURRENTS AGAINST OUT, UP GATE FIXED
# Over one train the 27 kHz filter holds UPG where the replica set it, so the main UP
# units see OUT move with their gate fixed. The bias, core and driver are run with UPR
# and UPG held at the operating point and OUT swept.
set low 0.1
set high [expr {$vdd - 0.1}]
spice currents "* Opatrak model: each side's current against OUT with the UP gate fixed
.param sel=0 upon=1 dnon=0
$preamble

* STEERING INPUTS
VUP upsource 0 {upon * vdd}
RUP upsource up 1k
VDN dnsource 0 {dnon * vdd}
RDN dnsource dn 1k

* BLOCKS, REPLICA AND IDLE HELD
XBIAS vdd 0 iref vbn vcn vcp vbpa vdio vcu vcd opatrak_bias
XCORE vdd 0 vbn vcd vcu upr upg upn_a upi_a upn_b upi_b dnp_a dni_a dnp_b dni_b out out idle rep opatrak_core
XDRV vdd 0 up dn sel upn_a upi_a upn_b upi_b dnp_a dni_a dnp_b dni_b opatrak_driver
VUPR upr 0 $gate
VUPG upg 0 $gate
VREP rep 0 $setpoint
VIDLE idle 0 pwl(
[format_pwl $idle] )
VOUT out 0 $setpoint
.dc VOUT $low $high 0.02

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
[sweep_runs]
.endc
.end"

set lines [list "vdd = $vdd" "setpoint = $setpoint" "slot = $slot" "lead = $lead" "count = $count" "levels = $level_count"]
for {set index 0} {$index < $count} {incr index} { lappend lines "width_[expr {$index + 1}] = [lindex $widths $index]" }
for {set index 0} {$index < $level_count} {incr index} { lappend lines "level_[expr {$index + 1}] = [lindex $levels $index]" }
write_file model_blocks.par [join $lines \n]
if {[catch {exec tclsh [file join $root benches figures.tcl] model_blocks $folder} printed]} { fail "model_blocks: $printed" }
puts $printed

# TRAINS
# As in the function bench: windows of four 100 MHz cycles of one phase error, each
# followed by 40 ns without pulses, the filter capacitor restored to the set point from
# 40 ns to 70 ns of each window. The shorter pulse is 300 ps wide, as from a phase
# detector with a short reset, so that small phase errors give narrow pulses. Both pulses
# of a cycle end together 4 ns into it. Window 0 is not measured; the signs alternate.
set window 80e-9
set cycles 4
set width 300e-12
set phases {0 0.1e-9 -0.1e-9 0.3e-9 -0.3e-9 1e-9 -1e-9 2e-9 -2e-9 0}
set up_edges {}
set dn_edges {}
set events {}
for {set index 0} {$index < [llength $phases]} {incr index} {
    set phase [lindex $phases $index]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set end [expr {$index * $window + $cycle * 10e-9 + 4e-9}]
        set up_rise [expr {$end - $width - max($phase, 0.0)}]
        set dn_rise [expr {$end - $width - max(-$phase, 0.0)}]
        lappend up_edges $up_rise $end
        lappend dn_edges $dn_rise $end
        lappend events [list $up_rise up] [list $dn_rise dn] [list $end off]
    }
}
set stop [expr {[llength $phases] * $window + 1e-9}]
spice model "* Opatrak model: trains of phase error on the loop filter, transistors
.param sel=$sel
.include [file join $root benches load.inc]
$preamble

* PHASE DETECTOR PULSES
VUP upsource 0 pwl(
[pin_pwl $up_edges $vdd] )
RUP upsource up 1k
VDN dnsource 0 pwl(
[pin_pwl $dn_edges $vdd] )
RDN dnsource dn 1k

XDUT vdd 0 iref up dn sel out opatrak
VSENSE out load 0
.ic v(out)=$setpoint v(filter)=$setpoint

* FILTER RESTORED IN EACH TAIL
VSET setpoint 0 $setpoint
VRESTORE restore 0 pulse(0 1 40n 1p 1p 30n 80n)
SRESTORE filter setpoint restore 0 restoring
.model restoring sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense)
option method=gear reltol=1e-6
tran 10p $stop 0 20p
let current = i(vsense)
wrdata model.dat current
.endc
.end"

set lines [list "start = $window" "window = $window" "cycles = $cycles" "windows = [expr {[llength $phases] - 1}]"]
for {set index 1} {$index < [llength $phases]} {incr index} { lappend lines "phase_$index = [lindex $phases $index]" }
write_file model.par [join $lines \n]

# MODEL
# The same edges at their 50 % points, as the model's inputs
set up 0
set dn 0
set lines {}
foreach event [lsort -real -index 0 $events] {
    lassign $event time what
    switch -- $what {
        up { set up 1 }
        dn { set dn 1 }
        off { set up 0; set dn 0 }
    }
    lappend lines [format "%.3f %d %d %d" [expr {1e12 * $time}] $up $dn $sel]
}
write_file model_stimulus.txt [join $lines \n]
file delete -force model_windows.txt
if {[catch {exec iverilog -g2012 -o model.vvp [file join $root models opatrak.sv] [file join $root models opatrak_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n model.vvp +params=model_params.txt +stimulus=model_stimulus.txt +result=model_windows.txt \
        +setpoint=$setpoint +start_ps=[expr {1e12 * $window}] +window_ps=[expr {1e12 * $window}] \
        +restore_from_ps=40000 +restore_to_ps=70000 +windows=[expr {[llength $phases] - 1}] +cycles=$cycles >& model_vvp.log} message]} {
    fail "the model's run failed: $message (see model_vvp.log)"
}
set channel [open model_vvp.log]
set log [read $channel]
close $channel
if {[regexp -line {^.*(FATAL|fatal|error|Error).*$} $log found]} { fail "the model's run: $found" }

if {[catch {exec tclsh [file join $root benches figures.tcl] model $folder} printed]} { fail "model: $printed" }
puts $printed
