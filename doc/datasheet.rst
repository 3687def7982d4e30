Opatrak datasheet
=================

Opatrak is a 100 uA charge pump for the clock PLL of a processor, in SKY130, with output
tracking: a quarter-scale replica of one UP and one DN unit has its drain servoed to the
output, and the servo sets the UP gate, so UP and DN stay matched over the output range.
Each side's four units are steered in two groups, each through a switch pair below two
cascodes, so the steering nodes hold still while the output moves.

The core (sources, switches, cascodes, bootstrap capacitors and replica) is drawn, and
every figure below simulates its extraction, with the other blocks as schematics that
carry junction areas and estimated wire loads. The characteristics table is written by
``tclsh doc/results.tcl`` from the run that it names, and the plots are drawn by
``tclsh doc/plots.tcl`` from the bench tables of the same run.

Pins
----

=====  =========  ==========================================================
pin    direction  function
=====  =========  ==========================================================
VDD    supply     1.62 V to 1.98 V
VSS    supply     ground
IREF   input      20 uA reference current into the pin, from VDD
UP     input      UP request from the phase detector, CMOS level, active high
DN     input      DN request from the phase detector, CMOS level, active high
OUT    output     to the loop filter; 0.5 V to VDD - 0.5 V
=====  =========  ==========================================================

Operating conditions
--------------------

Supply 1.62 V to 1.98 V, temperature -40 C to 125 C. The benches drive UP and DN with
100 ps edges through 1 kohm, feed the reference from a source with 10 Mohm beside it, and
load OUT with 10 pF in series with 5 kohm, shunted by 1 pF. The pump serves phase-detector
pulses down to 300 ps wide (the narrow-pulse rows below). Pulses narrower than that were
not simulated.

Characteristics
---------------

.. results: written by doc/results.tcl

From `signoff run` on signoff/opatrak.toml (verdict SIGNOFF OPEN) and signoff/opatrak_core.toml (verdict SIGNOFF PASS), commit 95d5c54, make check, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 125 C, low), and at output positions vpos 0, 0.5 and 1 (OUT at 0.5 V, VDD/2 and VDD - 0.5 V) where a row runs them. Every row simulates the extracted core (Magic, capacitance only) with the other blocks as schematics, which the status column calls the schematic. The core's own row, core_mismatch, runs in the same way in the second configuration.

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 8 16 8

   * - characteristic
     - limit
     - worst
     - unit
     - where
     - status
   * - largest \|I_UP - I_DN\| over their mean, output forced through 1 kohm over 0.5 V to VDD - 0.5 V
     - at most 2
     - 0.016538
     - %
     - ff_hot
     - met on the schematic
   * - smallest of I_UP and I_DN over 0.5 V to VDD - 0.5 V
     - at least 90
     - 99.39
     - uA
     - ff_hot
     - met on the schematic
   * - largest of I_UP and I_DN over 0.5 V to VDD - 0.5 V
     - at most 110
     - 100.75
     - uA
     - ss_cold
     - met on the schematic
   * - (I_UP - I_DN) over their mean at VDD/2, fixed-seed mismatch
     - at most 1.5
     - 0.76364
     - %
     - tt, sigma of 50 samples
     - met on the schematic
   * - stretch: largest \|I_UP - I_DN\| over their mean over 0.5 V to VDD - 0.5 V, typical corner
     - at most 0.5
     - 0.0014437
     - %
     - tt
     - met on the schematic (stretch)
   * - \|net charge\| per cycle, equal 1 ns UP and DN pulses at 100 MHz, on 10 pF + 5 kohm shunted by 1 pF
     - at most 10
     - 4.2843
     - fC
     - ff_hot vpos=0
     - met on the schematic
   * - mean supply power with the 20 uA reference, pulsing as for net_charge
     - at most 1.1
     - 1.0275
     - mW
     - tt vpos=0.5
     - met on the schematic
   * - output noise current at 1 MHz, both sources on, output at VDD/2, estimated from .noise
     - at most 10
     - 6.913
     - pA/rtHz
     - tt
     - met on the schematic
   * - phase margin of the replica loop
     - at least 55
     - 63.353
     - deg
     - ff_hot vpos=0
     - met on the schematic
   * - phase margin of the idle-drain buffer in unity gain
     - at least 55
     - 71.666
     - deg
     - ff_hot vpos=1
     - met on the schematic
   * - supply at 90% to the pump current within 1% of its final value
     - at most 50
     - 25.32
     - us
     - tt vpos=1
     - met on the schematic
   * - supply at 90% to the replica drain within 5 mV of the output for good
     - at most 50
     - 12.88
     - us
     - ff_hot vpos=1
     - met on the schematic
   * - supply at 90% to the idle drain within 5 mV of the output for good
     - at most 50
     - 2.96
     - us
     - ss_cold vpos=1
     - met on the schematic
   * - charge gain (Q(+1 ns) - Q(-1 ns)) / 2 ns on the loop filter, typical corner, output at VDD/2
     - at least 90, at most 110
     - 99.696
     - uA
     - tt
     - met on the schematic
   * - charge gain (Q(+1 ns) - Q(-1 ns)) / 2 ns on the loop filter, every corner and output position
     - at least 90, at most 110
     - 94.436
     - uA
     - ff_hot vpos=1
     - met on the schematic
   * - largest \|Q_model - Q_transistors\| per cycle over phase errors from -2 ns to 2 ns
     - at most 5
     - not measured
     - fC
     - 
     - not measured
   * - unity-gain frequency of the replica loop, probed at the amplifier's sense gate alone
     - at least 2, at most 5
     - 2.7242
     - MHz
     - ff_hot vpos=1
     - met on the schematic
   * - largest change of I_UP or I_DN from its own value at VDD/2, over OUT from 0.4 V to VDD - 0.4 V
     - at most 1
     - 0.76011
     - %
     - ff_hot
     - met on the schematic
   * - \|net charge\| per cycle, equal 300 ps UP and DN pulses at 100 MHz, on 10 pF + 5 kohm shunted by 1 pF
     - at most 10
     - 7.3984
     - fC
     - ff_hot vpos=0
     - met on the schematic
   * - charge gain (Q(+100 ps) - Q(-100 ps)) / 200 ps on 300 ps pulses, on the loop filter
     - at least 90, at most 110
     - 109.72
     - uA
     - ss_cold vpos=0.5
     - met on the schematic
   * - \|mean time between UP's and DN's output current falling through half its on-level\|, equal 300 ps pulses
     - at most 20
     - 19.408
     - ps
     - ss_cold vpos=0.5
     - met on the schematic
   * - opatrak_core alone: largest \|I_UP - I_DN\| over their mean, output forced through 1 kohm over 0.5 V to VDD - 0.5 V
     - at most 2
     - 0.016538
     - %
     - ff_hot
     - met

.. results end

The noise figure is an estimate from .noise with the pump held static, both sources on:
ngspice has no periodic noise analysis. The model agreement row waits for the real-number
model, which is not built yet.

.. corners: written by doc/results.tcl

The same run, each row's figures at each corner: the least and the greatest over the output positions that the row runs, or its one figure there (mismatch: the sigma of the samples at tt); "not set here" where the specification sets the row at other corners only.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 8

   * - row
     - tt
     - ss_cold
     - ff_hot
     - unit
   * - updn_mismatch
     - 0.001444
     - 0.0001474
     - 0.01654
     - %
   * - pump_current_low
     - 100.1
     - 100.7
     - 99.39
     - uA
   * - pump_current_high
     - 100.3
     - 100.8
     - 99.69
     - uA
   * - mismatch_sigma
     - 0.7636
     - not set here
     - not set here
     - %
   * - updn_mismatch_stretch
     - 0.001444
     - not set here
     - not set here
     - %
   * - net_charge
     - 0.5043 to 0.6634
     - 0.1026 to 0.2026
     - 2.705 to 4.284
     - fC
   * - power
     - 1.027
     - not set here
     - not set here
     - mW
   * - noise
     - 6.913
     - not set here
     - not set here
     - pA/rtHz
   * - pm_replica
     - 65.83 to 67.1
     - 70.15 to 71.42
     - 63.35 to 64.95
     - deg
   * - pm_buffer
     - 71.89 to 80.89
     - 72.1 to 81.3
     - 71.67 to 80.55
     - deg
   * - startup_bias
     - 25.24 to 25.32
     - 23.62 to 23.68
     - 23.9 to 24.02
     - us
   * - startup_replica
     - 12.22 to 12.52
     - 10.62 to 10.92
     - 12.76 to 12.88
     - us
   * - startup_buffer
     - 0.28 to 1.1
     - 2.46 to 2.96
     - 0
     - us
   * - function_typical
     - 99.7
     - not set here
     - not set here
     - uA
   * - function
     - 98.29 to 99.7
     - 98.78 to 100.3
     - 94.44 to 98.27
     - uA
   * - replica_crossover
     - 3.031 to 3.245
     - 2.908 to 3.132
     - 2.724 to 2.916
     - MHz
   * - headroom
     - 0.2011
     - 0.101
     - 0.7601
     - %
   * - narrow_net_charge
     - 0.05501 to 0.7553
     - 0.569 to 0.7938
     - 2.46 to 7.398
     - fC
   * - narrow_gain
     - 100.1 to 100.2
     - 108.6 to 109.7
     - 90.58 to 93.54
     - uA
   * - turnoff_skew
     - 1.316 to 5.806
     - 16.22 to 19.41
     - 0.2066 to 12.15
     - ps
   * - opatrak_core: core_mismatch
     - 0.001444
     - 0.0001474
     - 0.01654
     - %

.. corners end

.. delays: written by doc/results.tcl

Pin-to-current delays in ps on 1 ns pulses, OUT at VDD/2, from each pin's 50 % crossing to its side's current at half its level, and the turn-off skew, UP's current crossing less DN's in time (charge bench of the same run):

=======  =====  ======  =====  ======  ==============
corner   UP on  UP off  DN on  DN off  turn-off skew
=======  =====  ======  =====  ======  ==============
tt       218    174     215    173     -5.4 ps
ss_cold  289    230     277    243     -18.7 ps
ff_hot   204    143     195    134     +1.2 ps
=======  =====  ======  =====  ======  ==============

.. delays end

At the crossings of the ranges (fast and hot at 1.62 V, slow and hot, slow and cold at
1.98 V, and passives against the transistors' corner) the figures are in the design
notes, misses included.

Plots
-----

.. figure:: plots/dc_currents.png

   UP (solid) and DN (dashed) current against OUT, forced through 1 kohm, at the three
   corners (dc bench). The sweep runs past the range of 0.5 V to VDD - 0.5 V. Below
   about 0.4 V the DN sources run out of headroom, and UP follows, since the servo
   matches it to the DN replica.

.. figure:: plots/replica_loop_gain.png

   Loop gain of the replica servo, idle, OUT at VDD/2, probed in series with the
   amplifier's sense gate alone (loop bench).

.. figure:: plots/replica_loop_phase.png

   Its phase, unwrapped from 1 kHz.

.. figure:: plots/function_current.png

   Current into the loop filter over the second cycle of the measured leading train
   (UP leads by 1 ns) and of the lagging one (DN leads by 1 ns), at tt, OUT at VDD/2
   (function bench). The spikes at the edges are the switches' own charge; part of the
   first nanosecond's current charges OUT's own capacitance and returns in the tail.

.. figure:: plots/core_layout.png

   The drawn core, 8421 um^2 (signoff run of commit 95d5c54): the UP units (top) and DN units (bottom) in the order
   D A B R B A D, with the groups' switches, bootstrap capacitors and cascodes and the
   replica's between them (``make layout``, pictured by layout/render.py).

Blocks
------

opatrak_bias
   Wide-swing cascode bias from the 20 uA reference: VBN (DN units, through a 100 kohm,
   40 pF filter with bypasses for start-up), the core's cascode gates VCU and VCD (each a
   diode of the cascodes' type and length, filtered by 100 kohm and 20 pF), the
   amplifiers' cascode gates VCN and VCP, the amplifiers' PMOS line VBPA, and VDIO, the
   gate voltage of one UP unit at 25 uA, the centre of the UPR clamp.

opatrak_core
   Four UP units (lvt PMOS 90/3) and four DN units (NMOS 20/5) of 25 uA, in two groups
   a side. Each group's joined drain is steered by a triode switch pair to a cascode on
   OUT or on IDLE (0.8 um long), and a MIM capacitor from each cascode's source to the
   other path's switch gate (12 fF UP, 13 fF DN, at typical capacitance) returns the charge that the source gave
   up while off. The replica is one unit of each side with one switch, held on, and one
   cascode. Drawn in Magic from the kit's device generators.

opatrak_filter
   R_UP (100 kohm) and C_UP (60 pF) from UPR to the main UP gates UPG, a 27 kHz low-pass
   that keeps the replica's own noise off OUT, with bypasses for start-up, and C_IDLE
   (10.4 pF, MIM), which holds IDLE while it gives 100 uA for 2 ns.

opatrak_replica_amp
   Folded-cascode amplifier with a native NMOS input pair, sensing REP against OUT and
   driving UPR, Miller-compensated by C_C (1.1 pF) from REP to UPR. Its sense gate has
   its own pin, apart from the C_C terminal. UPR is held within a window about VDIO by
   two catch devices in the output branches, so the loop starts from a discharged
   filter.

opatrak_buffer
   Unity-gain buffer holding IDLE at OUT: native NMOS pair, folded-cascode first stage,
   NMOS common-source output with a PMOS load of 150 uA, Miller-compensated (4 pF).

opatrak_driver
   Two three-stage branches a side from each pin, one for the OUT-path gates and one for
   the IDLE-path gates: an always-on transmission gate and two inverters against three
   inverters, the gate standing in for one inverter's delay so that the two phases'
   mean delays match, with an output pair for each gate line of each group. Each
   group's new path closes before its old one opens, and UP and DN turn off together
   within 20 ps at tt, ss_cold and ff_hot (19.4 ps at ss_cold, the narrowest margin),
   though not at two crossings of the ranges with OUT at 0.5 V (design notes).

Not built yet
-------------

The real-number model and its agreement row, its planted fault, and the selectable
second current. They stand in signoff/pending.
