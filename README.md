# Opatrak

<!-- status: begin -->
Verdict: SIGNOFF OPEN on signoff/opatrak.toml, SIGNOFF PASS on signoff/opatrak_core.toml and SIGNOFF OPEN on signoff/opatrak_skewed.toml (CI run of commit f410308 (.ci/run on a clean clone)); only SIGNOFF PASS is signed off.  
Extracted: the core (opatrak_core, Magic, capacitance only), in every row; the other blocks run as schematics.  
Pending (signoff/pending): opatrak:spec:narrow_net_charge_25mhz, opatrak:spec:narrow_gain_up, opatrak:spec:turnoff_skew_half, opatrak_skewed:spec:narrow_net_charge_25mhz, opatrak_skewed:spec:narrow_gain_up, opatrak_skewed:spec:turnoff_skew, opatrak_skewed:spec:turnoff_skew_half.
<!-- status: end -->

Opatrak is a 100 uA charge pump for the clock PLL of a processor, in SKY130 at transistor
level, with output tracking. Four UP and four DN units of 25 uA each, in two groups a side,
are steered between the loop-filter output OUT and an idle drain IDLE. A quarter-scale
replica of one unit of each side has its drain (REP) servoed to OUT by a folded-cascode
amplifier with a native input pair; the amplifier sets the UP gate, so UP and DN stay
matched as OUT moves over 0.5 V to VDD - 0.5 V. A unity-gain buffer holds IDLE at OUT, so
the steered-away current sees the same voltage as the output. It runs from 1.62 V to
1.98 V and from -40 C to 125 C, with a 20 uA reference and no trim.

SEL high holds the second group of each side on IDLE, for a second current of 50 uA.
Each group's two units share one drain node, which a triode switch pair steers to one of
two cascodes, on OUT or on IDLE. The conducting cascode holds that node still whatever OUT
does, and a small MIM capacitor from each cascode's source to the other path's switch gate
returns the charge that the idle cascode's source gave up, so the node does not dip when
its path turns on.

## Block diagram

```
                IREF (20 uA)
                     |
              +--------------+
              | opatrak_bias |   VBN VCU VCD to the core; VCN VCP VBPA VDIO to the amplifiers
              +--------------+

        +----------------+  UPN_A UPI_A  +-------------------------------+
 UP --->|                |  UPN_B UPI_B  | opatrak_core (drawn)          |
        | opatrak_driver |-------------->|  4 UP and 4 DN units in two   |---+---> OUT
 DN --->|                |  DNP_A DNI_A  |  groups a side, switch pairs, |   |
        +----------------+  DNP_B DNI_B  |  cascodes, bootstrap MIMs,    |   |
                                         |  quarter-scale replica        |   |
                                         +-------------------------------+   |
                                  UPR ^     UPG ^    | REP     ^ IDLE        |
                          +-----------+---------+--+ |         |             |
                          | opatrak_filter          | |  +-----------------+  |
                          |  R_UP, C_UP, C_IDLE     | |  | opatrak_buffer  |  |
                          +-------------------------+ |  |  holds IDLE at  |  |
                                  ^ UPR              v   |  OUT, gain 1    |  |
                              +----------------------+   +-----------------+  |
                              | opatrak_replica_amp  |          ^ OUT         |
                              |  holds REP at OUT,   |          |             |
                              |  C_C from REP to UPR |<---------+-------------+
                              +----------------------+   OUT
```

The cells are hand-written SPICE subcircuits in `cells/`, one block a file, with the
reason for each size beside the device. The pump has no synthesised logic: the switch
driver and its SEL gating are transistor cells, designed and verified as analog blocks,
so no logic bench, OpenROAD flow or logic fault applies. `opatrak` is the top; `opatrak_open` is the same
circuit with its probe points brought out: each side's output drains (OUTU, OUTD), and the
two feedback paths as pin pairs for the loop-gain probes. The core is drawn by
`layout/opatrak_core.tcl` in Magic from the kit's device generators, and every row
simulates its extraction.

## Results

<!-- results: written by doc/results.tcl -->

From `signoff run` on signoff/opatrak.toml (verdict SIGNOFF OPEN), signoff/opatrak_core.toml (verdict SIGNOFF PASS) and signoff/opatrak_skewed.toml (verdict SIGNOFF OPEN), CI run of commit f410308 (.ci/run on a clean clone), at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 125 C, low), and in the skewed configuration at sf (1.62 V, -40 C, high) and fs (1.98 V, 125 C, low), at output positions vpos 0, 0.5 and 1 (OUT at 0.5 V, VDD/2 and VDD - 0.5 V) where a row runs them. Every row simulates the extracted core (Magic, capacitance only) with the other blocks as schematics, which the status column calls the schematic. The core's own row, core_mismatch, runs in the same way in the second configuration. Rows named opatrak_skewed are those of the skewed configuration.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|I_UP - I_DN\| over their mean, output forced through 1 kohm over 0.5 V to VDD - 0.5 V | at most 2 | 0.016526 | % | ff_hot | 0.00018872 | 0.016526 | met on the schematic |
| smallest of I_UP and I_DN over 0.5 V to VDD - 0.5 V | at least 90 | 99.39 | uA | ff_hot | 99.39 | 100.66 | met on the schematic |
| largest of I_UP and I_DN over 0.5 V to VDD - 0.5 V | at most 110 | 100.75 | uA | ss_cold | 99.688 | 100.75 | met on the schematic |
| (I_UP - I_DN) over their mean at VDD/2, fixed-seed mismatch | at most 1.5 | 0.72501 | % | tt, sigma of 50 samples | 0.72501 | 0.72501 | met on the schematic |
| stretch: largest \|I_UP - I_DN\| over their mean over 0.5 V to VDD - 0.5 V, typical corner | at most 0.5 | 0.0014945 | % | tt | 0.0014945 | 0.0014945 | met on the schematic (stretch) |
| \|net charge\| per cycle, equal 1 ns UP and DN pulses at 100 MHz, on 10 pF + 5 kohm shunted by 1 pF | at most 10 | 4.9734 | fC | ff_hot vpos=0 | 0.20601 | 4.9734 | met on the schematic |
| mean supply power with the 20 uA reference, pulsing as for net_charge | at most 1.1 | 1.0274 | mW | tt vpos=0.5 | 1.0274 | 1.0274 | met on the schematic |
| output noise current at 1 MHz, both sources on, output at VDD/2, estimated from .noise | at most 10 | 6.9015 | pA/rtHz | tt | 6.9015 | 6.9015 | met on the schematic |
| phase margin of the replica loop | at least 55 | 63.959 | deg | ff_hot vpos=0 | 63.959 | 70.795 | met on the schematic |
| phase margin of the idle-drain buffer in unity gain | at least 55 | 71.676 | deg | ff_hot vpos=1 | 71.676 | 81.306 | met on the schematic |
| supply at 90% to the pump current within 1% of its final value | at most 50 | 25.34 | us | tt vpos=1 | 23.62 | 25.34 | met on the schematic |
| supply at 90% to the replica drain within 5 mV of the output for good | at most 50 | 12.92 | us | ff_hot vpos=1 | 10.54 | 12.92 | met on the schematic |
| supply at 90% to the idle drain within 5 mV of the output for good | at most 50 | 2.88 | us | ss_cold vpos=1 | 0 | 2.88 | met on the schematic |
| charge gain (Q(+1 ns) - Q(-1 ns)) / 2 ns on the loop filter, typical corner, output at VDD/2 | at least 90, at most 110 | 99.695 | uA | tt | 99.695 | 99.695 | met on the schematic |
| charge gain (Q(+1 ns) - Q(-1 ns)) / 2 ns on the loop filter, every corner and output position | at least 90, at most 110 | 95.003 | uA | ff_hot vpos=1 | 95.003 | 100.3 | met on the schematic |
| largest \|Q_model - Q_transistors\| per cycle over phase errors from -2 ns to 2 ns | at most 5 | 3.4974 | fC | ss_cold vpos=1 | 0.73437 | 3.4974 | met on the schematic |
| unity-gain frequency of the replica loop, probed at the amplifier's sense gate alone | at least 2, at most 5 | 2.709 | MHz | ff_hot vpos=1 | 2.709 | 3.2296 | met on the schematic |
| largest change of I_UP or I_DN from its own value at VDD/2, over OUT from 0.4 V to VDD - 0.4 V | at most 1 | 0.76009 | % | ff_hot | 0.10104 | 0.76009 | met on the schematic |
| \|net charge\| per cycle, equal 300 ps UP and DN pulses at 100 MHz, on 10 pF + 5 kohm shunted by 1 pF | at most 10 | 8.3229 | fC | ff_hot vpos=0 | 0.97897 | 8.3229 | met on the schematic |
| charge gain (Q(+100 ps) - Q(-100 ps)) / 200 ps on 300 ps pulses, on the loop filter | at least 90, at most 110 | 90.365 | uA | ff_hot vpos=0.5 | 90.365 | 108.48 | met on the schematic |
| \|mean time between UP's and DN's output current falling through half its on-level\|, equal 300 ps pulses | at most 20 | 19.259 | ps | ss_cold vpos=0.5 | 0.521 | 19.259 | met on the schematic |
| \|net charge\| per cycle, equal 300 ps UP and DN pulses at 25 MHz, on 10 pF + 5 kohm shunted by 1 pF | at most 10 | 10.461 | fC | ff_hot vpos=0 | 0.1063 | 10.461 | missed on the schematic |
| UP's charge gain (Q(+100 ps) - Q(0)) / 100 ps on 300 ps pulses, on the loop filter | at least 90, at most 110 | 88.084 | uA | ff_hot vpos=0 | 88.084 | 107.13 | missed on the schematic |
| DN's charge gain (Q(0) - Q(-100 ps)) / 100 ps on 300 ps pulses, on the loop filter | at least 90, at most 110 | 109.96 | uA | ss_cold vpos=0.5 | 90.591 | 109.96 | met on the schematic |
| largest \|current into OUT\| with UP and DN low, output forced through 1 kohm over 0.5 V to VDD - 0.5 V | at most 50 | 0.39497 | nA | ff_hot | 0.021767 | 0.39497 | met on the schematic |
| charge gain (Q(+1 ns) - Q(-1 ns)) / 2 ns on the loop filter with SEL high, every corner and output position | at least 45, at most 55 | 48.592 | uA | ff_hot sel=1 vpos=1 | 48.592 | 50.31 | met on the schematic |
| largest \|I_UP - I_DN\| over their mean with SEL high, output forced through 1 kohm over 0.5 V to VDD - 0.5 V | at most 2 | 0.015766 | % | ff_hot sel=1 | 0.00025023 | 0.015766 | met on the schematic |
| \|net charge\| per cycle with SEL high, equal 300 ps UP and DN pulses at 100 MHz, on the loop filter | at most 10 | 6.7217 | fC | ff_hot sel=1 vpos=0 | 1.9011 | 6.7217 | met on the schematic |
| SEL high: \|mean time between UP's and DN's output current falling through half its on-level\|, equal 300 ps pulses | at most 20 | 23.215 | ps | ss_cold sel=1 vpos=0.5 | 1.0813 | 23.215 | missed on the schematic |
| SEL high: largest \|Q_model - Q_transistors\| per cycle over phase errors from -2 ns to 2 ns | at most 5 | 1.6002 | fC | ss_cold sel=1 vpos=0 | 0.16271 | 1.6002 | met on the schematic |
| larger \|net charge\| of the cycles in which SEL rises and falls, each in the middle of equal 1 ns UP and DN pulses at 100 MHz | at most 10 | 5.1771 | fC | ff_hot vpos=0.5 | 1.4284 | 5.1771 | met on the schematic |
| stretch: \|net charge\| per cycle, equal 300 ps UP and DN pulses at 100 MHz | at most 3 | 8.3229 | fC | ff_hot vpos=0 | 0.97897 | 8.3229 | missed on the schematic (stretch) |
| stretch: \|mean time between UP's and DN's output current falling through half its on-level\|, equal 300 ps pulses | at most 10 | 19.259 | ps | ss_cold vpos=0.5 | 0.521 | 19.259 | missed on the schematic (stretch) |
| stretch: charge gain (Q(+50 ps) - Q(-50 ps)) / 100 ps on 150 ps pulses, on the loop filter | at least 90, at most 110 | 164.89 | uA | ss_cold vpos=0 | 95.677 | 164.89 | missed on the schematic (stretch) |
| opatrak_core alone: largest \|I_UP - I_DN\| over their mean, output forced through 1 kohm over 0.5 V to VDD - 0.5 V | at most 2 | 0.016526 | % | ff_hot | 0.00018872 | 0.016526 | met |
| opatrak_skewed: largest \|I_UP - I_DN\| over their mean, output forced through 1 kohm over 0.5 V to VDD - 0.5 V | at most 2 | 0.04428 | % | fs | 0.00016641 | 0.04428 | met on the schematic |
| opatrak_skewed: largest \|current into OUT\| with UP and DN low, output forced through 1 kohm over 0.5 V to VDD - 0.5 V | at most 50 | 0.47276 | nA | fs | 0.021552 | 0.47276 | met on the schematic |
| opatrak_skewed: charge gain (Q(+1 ns) - Q(-1 ns)) / 2 ns on the loop filter, every corner and output position | at least 90, at most 110 | 94.944 | uA | fs vpos=1 | 94.944 | 100.22 | met on the schematic |
| opatrak_skewed: \|net charge\| per cycle, equal 1 ns UP and DN pulses at 100 MHz, on 10 pF + 5 kohm shunted by 1 pF | at most 10 | 4.3226 | fC | fs vpos=0 | 2.5785 | 4.3226 | met on the schematic |
| opatrak_skewed: \|net charge\| per cycle, equal 300 ps UP and DN pulses at 100 MHz, on 10 pF + 5 kohm shunted by 1 pF | at most 10 | 8.692 | fC | fs vpos=0 | 2.6981 | 8.692 | met on the schematic |
| opatrak_skewed: \|net charge\| per cycle, equal 300 ps UP and DN pulses at 25 MHz, on 10 pF + 5 kohm shunted by 1 pF | at most 10 | 10.746 | fC | fs vpos=0 | 0.49014 | 10.746 | missed on the schematic |
| opatrak_skewed: charge gain (Q(+100 ps) - Q(-100 ps)) / 200 ps on 300 ps pulses, on the loop filter | at least 90, at most 110 | 91.292 | uA | fs vpos=0.5 | 91.292 | 106.64 | met on the schematic |
| opatrak_skewed: UP's charge gain (Q(+100 ps) - Q(0)) / 100 ps on 300 ps pulses, on the loop filter | at least 90, at most 110 | 88.776 | uA | fs vpos=0 | 88.776 | 107.38 | missed on the schematic |
| opatrak_skewed: DN's charge gain (Q(0) - Q(-100 ps)) / 100 ps on 300 ps pulses, on the loop filter | at least 90, at most 110 | 91.623 | uA | fs vpos=1 | 91.623 | 106 | met on the schematic |
| opatrak_skewed: \|mean time between UP's and DN's output current falling through half its on-level\|, equal 300 ps pulses | at most 20 | 33.227 | ps | sf vpos=0.5 | 9.524 | 33.227 | missed on the schematic |
| opatrak_skewed: SEL high: \|mean time between UP's and DN's output current falling through half its on-level\|, equal 300 ps pulses | at most 20 | 36.95 | ps | sf sel=1 vpos=0.5 | 0.090799 | 36.95 | missed on the schematic |
| opatrak_skewed: stretch: \|net charge\| per cycle, equal 300 ps UP and DN pulses at 100 MHz | at most 3 | 8.692 | fC | fs vpos=0 | 2.6981 | 8.692 | missed on the schematic (stretch) |
| opatrak_skewed: stretch: \|mean time between UP's and DN's output current falling through half its on-level\|, equal 300 ps pulses | at most 10 | 33.227 | ps | sf vpos=0.5 | 9.524 | 33.227 | missed on the schematic (stretch) |
| opatrak_skewed: stretch: charge gain (Q(+50 ps) - Q(-50 ps)) / 100 ps on 150 ps pulses, on the loop filter | at least 90, at most 110 | 178.98 | uA | sf vpos=0 | 102.28 | 178.98 | missed on the schematic (stretch) |

<!-- results end -->

Every row of the specification is met at its corners. The misses are rows of the
project's own: the net charge of 300 ps pulses at 25 MHz at ff_hot and fs, UP's own gain
hot, and the turn-off skew with SEL high and at the skewed corners. They stand in
signoff/pending with their figures, causes and the switching trials recorded against
them, so signoff/opatrak.toml and signoff/opatrak_skewed.toml end SIGNOFF OPEN. The
stretch rows (net charge within 3 fC, skew within 10 ps, gain on 150 ps pulses) are
printed and gate nothing. The design notes' entries "Where each side's charge goes" and
"Steering cascodes with kicked gates" give the causes by path.

The noise figure is an estimate from .noise with the pump held static, since ngspice has
no periodic noise analysis. The datasheet ("Opatrak datasheet") and the design notes and
review are in doc/.

## Model

`models/opatrak.sv` is a real-number SystemVerilog model of the pump: each side's current
against OUT over its delayed pulse, each pulse's switching charge, the charge that the
units' joined drains take near the rails, and the pump's own capacitance on OUT, for both
currents. Its testbench, `models/opatrak_tb.sv`, runs it on the loop filter in Icarus.
The model bench (`benches/model.tcl`, a command bench of signoff) characterises the blocks
at each corner through the netlists that signoff gives it, writes the model's parameter
file, and compares the model's charge per cycle with one transistor run of the same
trains; the model_agreement row holds the difference to 5 fC.

## Commands

    make          # the core's layout, then the function bench at tt: the pump doing its job
    make check    # the known-answer tests, the layout, then signoff run on every configuration in signoff/
    make layout   # the core's GDS, build/layout/opatrak_core.gds
    make corners  # the crossings of the specification's ranges that CI does not run

One bench at one corner, as used while designing (after `make layout`):

    signoff sim signoff/opatrak.toml BENCH --corner C --at vpos=V

with BENCH one of dc, ratio, charge, narrow, narrow_25mhz, noise, loop, buffer, startup,
function, narrow_function, narrow_function_150ps, sel_change, model, C one of tt, ss_cold,
ff_hot, and V one of 0, 0.5, 1 (OUT at 0.5 V, VDD/2, VDD - 0.5 V). signoff/opatrak_skewed.toml runs the
timing and charge rows at the skewed corners sf and fs in the same way. The probes that
the design notes cite are in benches/probes and signoff/probes. CI runs `.ci/run`, which checks its tools and calls `make check`; after a
run, `tclsh doc/results.tcl "RUN"` writes the tables above and the datasheet's from its
reports.

## Tools

The project needs `signoff`, the project's sign-off command, with ngspice 45 or newer,
Magic, Icarus Verilog (iverilog and vvp, for the model), the SKY130 kit under `$PDK_ROOT`,
Tcl with tcllib and GNU make. ImageMagick is
needed only to redraw the datasheet's plots (`tclsh doc/plots.tcl RUN_FOLDER`), and
KLayout's Python module only for the picture of the layout (`make render`). The last line
of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that fails stands in signoff/pending, with its reason; it is not a
sign-off.
