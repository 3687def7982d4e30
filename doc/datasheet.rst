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

From `signoff run` on signoff/opatrak.toml (verdict SIGNOFF OPEN) and signoff/opatrak_core.toml (verdict SIGNOFF PASS), commit fb0ccde, make check, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 125 C, low), and at output positions vpos 0, 0.5 and 1 (OUT at 0.5 V, VDD/2 and VDD - 0.5 V) where a row runs them. Every row simulates the extracted core (Magic, capacitance only) with the other blocks as schematics, which the status column calls the schematic. The core's own row, core_mismatch, runs in the same way in the second configuration.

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
     - 0.016475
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
     - 0.50673
     - %
     - tt, sigma of 50 samples
     - met on the schematic
   * - stretch: largest \|I_UP - I_DN\| over their mean over 0.5 V to VDD - 0.5 V, typical corner
     - at most 0.5
     - 0.0014436
     - %
     - tt
     - met on the schematic (stretch)
   * - \|net charge\| per cycle, equal 1 ns UP and DN pulses at 100 MHz, on 10 pF + 5 kohm shunted by 1 pF
     - at most 10
     - 5.4339
     - fC
     - ff_hot vpos=0
     - met on the schematic
   * - mean supply power with the 20 uA reference, pulsing as for net_charge
     - at most 1.1
     - 1.0176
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
     - 71.664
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
     - 2.98
     - us
     - ss_cold vpos=1
     - met on the schematic
   * - charge gain (Q(+1 ns) - Q(-1 ns)) / 2 ns on the loop filter, typical corner, output at VDD/2
     - at least 90, at most 110
     - 99.513
     - uA
     - tt
     - met on the schematic
   * - charge gain (Q(+1 ns) - Q(-1 ns)) / 2 ns on the loop filter, every corner and output position
     - at least 90, at most 110
     - 94.011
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
     - 4.663
     - fC
     - ff_hot vpos=0
     - met on the schematic
   * - charge gain (Q(+100 ps) - Q(-100 ps)) / 200 ps on 300 ps pulses, on the loop filter
     - at least 90, at most 110
     - 91.31
     - uA
     - ss_cold vpos=1
     - met on the schematic
   * - \|mean time between UP's and DN's output current falling through half its on-level\|, equal 300 ps pulses
     - at most 20
     - 19.413
     - ps
     - ff_hot vpos=0
     - met on the schematic
   * - largest \|I_UP - I_DN\| over their mean, output forced through 1 kohm over 0.5 V to VDD - 0.5 V
     - at most 2
     - 0.016475
     - %
     - ff_hot
     - met

.. results end

The noise figure is an estimate from .noise with the pump held static, both sources on:
ngspice has no periodic noise analysis. The model agreement row waits for the real-number
model, which is not built yet.

Pin-to-current delays on 1 ns pulses, with OUT at VDD/2 (charge bench of the same run):

=======  =====  ======  =====  ======
corner   UP on  UP off  DN on  DN off
=======  =====  ======  =====  ======
tt       205    182     204    171
ss_cold  274    235     256    243
ff_hot   186    162     188    135
=======  =====  ======  =====  ======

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

   The drawn core, 8360 um^2: the UP units (top) and DN units (bottom) in the order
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
   other path's switch gate (15 fF UP, 9 fF DN) returns the charge that the source gave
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
   the IDLE-path gates, with an output pair for each gate line of each group. Each
   group's new path closes before its old one opens, and UP and DN turn off together
   within 20 ps at every corner.

Not built yet
-------------

The real-number model and its agreement row, its planted fault, and the selectable
second current. They stand in signoff/pending.
