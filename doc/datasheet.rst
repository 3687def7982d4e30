Opatrak datasheet
=================

Opatrak is a 100 uA charge pump for the clock PLL of a processor, in SKY130, with output
tracking: a quarter-scale replica of one UP and one DN unit has its drain servoed to the
output, and the servo sets the UP gate, so UP and DN stay matched over the output range.
Each side's four units are steered in two groups, each through a switch pair below two
cascodes, so the steering nodes hold still while the output moves. SEL high holds the
second group of each side on the idle drain, which gives a second current of 50 uA.

The core (sources, switches, cascodes, bootstrap capacitors and replica) is drawn, and
every figure below simulates its extraction, with the other blocks as schematics that
carry junction areas and estimated wire loads. The tables marked as written by
``tclsh doc/results.tcl`` come from the run that they name, and the plots are drawn by
``tclsh doc/plots.tcl`` from the bench tables of the same run. A real-number
SystemVerilog model (models/opatrak.sv) gives the charge per cycle for longer
simulations; its parameters come from block simulations at each corner.

Pins
----

=====  =========  ==========================================================================
pin    direction  function
=====  =========  ==========================================================================
VDD    supply     1.62 V to 1.98 V
VSS    supply     ground
IREF   input      20 uA reference current into the pin, from VDD; about 0.75 V
UP     input      UP request from the phase detector, CMOS level, active high; the timing
                  and 300 ps figures assume the benches' drive, 100 ps edges through 1 kohm
DN     input      DN request from the phase detector, CMOS level, active high; loads its
                  driver more than UP does; the figures assume the same drive as UP's
SEL    input      static CMOS level: low for 100 uA, high for 50 uA
OUT    output     to the loop filter; 0.5 V to VDD - 0.5 V
=====  =========  ==========================================================================

Operating conditions
--------------------

Supply 1.62 V to 1.98 V, temperature -40 C to 125 C, OUT from 0.5 V to VDD - 0.5 V. The
benches drive UP, DN and SEL with 100 ps edges through 1 kohm, feed the reference from a
source with 10 Mohm beside it, and load OUT with 10 pF in series with 5 kohm, shunted by
1 pF.

The pump serves phase-detector pulses down to 300 ps wide from a phase detector that
drives UP and DN at least as strongly as the benches do, so its reset path must hold
both outputs high for at least 300 ps. With equal drive-2 standard-cell inverters
(sky130_fd_sc_hd__inv_2) on the pins, the 300 ps rows fail at ss_cold: DN's heavier
pin load narrows its pulse against UP's. That width is what the
narrow-pulse rows run at every corner and output position (net charge of equal pulses,
the gain for 100 ps of phase error, and each side's own gain). Each side's output current starts about 200 to
290 ps after its pin rises (delay table below), so a narrower pulse delivers much less
than its width times the current. Pulses of 150 ps with 50 ps of phase error run as a
stretch row of the project's own (the gain within 90 uA to 110 uA); the corner tables
give its figures, which fall outside that range at most corners. Narrower pulses were
not run.

The rows cover reference rates from 25 MHz to 100 MHz: every row with pulses runs at
100 MHz, and the net charge of 300 ps pulses also at 25 MHz, where the charge that the
off paths give after a pulse has the whole cycle to arrive (each side's tail, printed by
the charge bench). Rates in between were not run.

The pump current is a 5x copy of IREF, with no trim, so it follows the reference. At tt
the dc bench with IREF at 19 uA and 21 uA read 95.2 uA to 95.4 uA and 105.0 uA to
105.2 uA (``signoff sim signoff/opatrak.toml dc --corner tt --at iref=19u,21u`` on the
circuit of commit 4bc2249). The pump's own spread over the corners (99.4 uA to 100.8 uA
in the current rows) leaves about 9 % of the 90 uA to 110 uA of those rows to the
reference's tolerance. The pin's voltage with 20 uA flowing, from the dc bench:

.. reference: written by doc/results.tcl

The IREF pin's voltage with the 20 uA reference flowing, from the dc bench of the same run (UP on, OUT at 0.3 V):

=======  ============
corner   IREF pin, V
=======  ============
tt       0.760
ss_cold  0.794
ff_hot   0.723
sf       0.752
fs       0.765
=======  ============

.. reference end

Characteristics
---------------

.. results: written by doc/results.tcl

From `signoff run` on signoff/opatrak.toml (verdict SIGNOFF OPEN), signoff/opatrak_core.toml (verdict SIGNOFF PASS) and signoff/opatrak_skewed.toml (verdict SIGNOFF OPEN), CI run of commit f410308 (.ci/run on a clean clone), at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 125 C, low), and in the skewed configuration at sf (1.62 V, -40 C, high) and fs (1.98 V, 125 C, low), at output positions vpos 0, 0.5 and 1 (OUT at 0.5 V, VDD/2 and VDD - 0.5 V) where a row runs them. Every row simulates the extracted core (Magic, capacitance only) with the other blocks as schematics, which the status column calls the schematic. The core's own row, core_mismatch, runs in the same way in the second configuration. Rows named opatrak_skewed are those of the skewed configuration.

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
     - 0.016526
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
     - 0.72501
     - %
     - tt, sigma of 50 samples
     - met on the schematic
   * - stretch: largest \|I_UP - I_DN\| over their mean over 0.5 V to VDD - 0.5 V, typical corner
     - at most 0.5
     - 0.0014945
     - %
     - tt
     - met on the schematic (stretch)
   * - \|net charge\| per cycle, equal 1 ns UP and DN pulses at 100 MHz, on 10 pF + 5 kohm shunted by 1 pF
     - at most 10
     - 4.9734
     - fC
     - ff_hot vpos=0
     - met on the schematic
   * - mean supply power with the 20 uA reference, pulsing as for net_charge
     - at most 1.1
     - 1.0274
     - mW
     - tt vpos=0.5
     - met on the schematic
   * - output noise current at 1 MHz, both sources on, output at VDD/2, estimated from .noise
     - at most 10
     - 6.9015
     - pA/rtHz
     - tt
     - met on the schematic
   * - phase margin of the replica loop
     - at least 55
     - 63.959
     - deg
     - ff_hot vpos=0
     - met on the schematic
   * - phase margin of the idle-drain buffer in unity gain
     - at least 55
     - 71.676
     - deg
     - ff_hot vpos=1
     - met on the schematic
   * - supply at 90% to the pump current within 1% of its final value
     - at most 50
     - 25.34
     - us
     - tt vpos=1
     - met on the schematic
   * - supply at 90% to the replica drain within 5 mV of the output for good
     - at most 50
     - 12.92
     - us
     - ff_hot vpos=1
     - met on the schematic
   * - supply at 90% to the idle drain within 5 mV of the output for good
     - at most 50
     - 2.88
     - us
     - ss_cold vpos=1
     - met on the schematic
   * - charge gain (Q(+1 ns) - Q(-1 ns)) / 2 ns on the loop filter, typical corner, output at VDD/2
     - at least 90, at most 110
     - 99.695
     - uA
     - tt
     - met on the schematic
   * - charge gain (Q(+1 ns) - Q(-1 ns)) / 2 ns on the loop filter, every corner and output position
     - at least 90, at most 110
     - 95.003
     - uA
     - ff_hot vpos=1
     - met on the schematic
   * - largest \|Q_model - Q_transistors\| per cycle over phase errors from -2 ns to 2 ns
     - at most 5
     - 3.4974
     - fC
     - ss_cold vpos=1
     - met on the schematic
   * - unity-gain frequency of the replica loop, probed at the amplifier's sense gate alone
     - at least 2, at most 5
     - 2.709
     - MHz
     - ff_hot vpos=1
     - met on the schematic
   * - largest change of I_UP or I_DN from its own value at VDD/2, over OUT from 0.4 V to VDD - 0.4 V
     - at most 1
     - 0.76009
     - %
     - ff_hot
     - met on the schematic
   * - \|net charge\| per cycle, equal 300 ps UP and DN pulses at 100 MHz, on 10 pF + 5 kohm shunted by 1 pF
     - at most 10
     - 8.3229
     - fC
     - ff_hot vpos=0
     - met on the schematic
   * - charge gain (Q(+100 ps) - Q(-100 ps)) / 200 ps on 300 ps pulses, on the loop filter
     - at least 90, at most 110
     - 90.365
     - uA
     - ff_hot vpos=0.5
     - met on the schematic
   * - \|mean time between UP's and DN's output current falling through half its on-level\|, equal 300 ps pulses
     - at most 20
     - 19.259
     - ps
     - ss_cold vpos=0.5
     - met on the schematic
   * - \|net charge\| per cycle, equal 300 ps UP and DN pulses at 25 MHz, on 10 pF + 5 kohm shunted by 1 pF
     - at most 10
     - 10.461
     - fC
     - ff_hot vpos=0
     - missed on the schematic
   * - UP's charge gain (Q(+100 ps) - Q(0)) / 100 ps on 300 ps pulses, on the loop filter
     - at least 90, at most 110
     - 88.084
     - uA
     - ff_hot vpos=0
     - missed on the schematic
   * - DN's charge gain (Q(0) - Q(-100 ps)) / 100 ps on 300 ps pulses, on the loop filter
     - at least 90, at most 110
     - 109.96
     - uA
     - ss_cold vpos=0.5
     - met on the schematic
   * - largest \|current into OUT\| with UP and DN low, output forced through 1 kohm over 0.5 V to VDD - 0.5 V
     - at most 50
     - 0.39497
     - nA
     - ff_hot
     - met on the schematic
   * - charge gain (Q(+1 ns) - Q(-1 ns)) / 2 ns on the loop filter with SEL high, every corner and output position
     - at least 45, at most 55
     - 48.592
     - uA
     - ff_hot sel=1 vpos=1
     - met on the schematic
   * - largest \|I_UP - I_DN\| over their mean with SEL high, output forced through 1 kohm over 0.5 V to VDD - 0.5 V
     - at most 2
     - 0.015766
     - %
     - ff_hot sel=1
     - met on the schematic
   * - \|net charge\| per cycle with SEL high, equal 300 ps UP and DN pulses at 100 MHz, on the loop filter
     - at most 10
     - 6.7217
     - fC
     - ff_hot sel=1 vpos=0
     - met on the schematic
   * - SEL high: \|mean time between UP's and DN's output current falling through half its on-level\|, equal 300 ps pulses
     - at most 20
     - 23.215
     - ps
     - ss_cold sel=1 vpos=0.5
     - missed on the schematic
   * - SEL high: largest \|Q_model - Q_transistors\| per cycle over phase errors from -2 ns to 2 ns
     - at most 5
     - 1.6002
     - fC
     - ss_cold sel=1 vpos=0
     - met on the schematic
   * - larger \|net charge\| of the cycles in which SEL rises and falls, each in the middle of equal 1 ns UP and DN pulses at 100 MHz
     - at most 10
     - 5.1771
     - fC
     - ff_hot vpos=0.5
     - met on the schematic
   * - stretch: \|net charge\| per cycle, equal 300 ps UP and DN pulses at 100 MHz
     - at most 3
     - 8.3229
     - fC
     - ff_hot vpos=0
     - missed on the schematic (stretch)
   * - stretch: \|mean time between UP's and DN's output current falling through half its on-level\|, equal 300 ps pulses
     - at most 10
     - 19.259
     - ps
     - ss_cold vpos=0.5
     - missed on the schematic (stretch)
   * - stretch: charge gain (Q(+50 ps) - Q(-50 ps)) / 100 ps on 150 ps pulses, on the loop filter
     - at least 90, at most 110
     - 164.89
     - uA
     - ss_cold vpos=0
     - missed on the schematic (stretch)
   * - opatrak_core alone: largest \|I_UP - I_DN\| over their mean, output forced through 1 kohm over 0.5 V to VDD - 0.5 V
     - at most 2
     - 0.016526
     - %
     - ff_hot
     - met
   * - opatrak_skewed: largest \|I_UP - I_DN\| over their mean, output forced through 1 kohm over 0.5 V to VDD - 0.5 V
     - at most 2
     - 0.04428
     - %
     - fs
     - met on the schematic
   * - opatrak_skewed: largest \|current into OUT\| with UP and DN low, output forced through 1 kohm over 0.5 V to VDD - 0.5 V
     - at most 50
     - 0.47276
     - nA
     - fs
     - met on the schematic
   * - opatrak_skewed: charge gain (Q(+1 ns) - Q(-1 ns)) / 2 ns on the loop filter, every corner and output position
     - at least 90, at most 110
     - 94.944
     - uA
     - fs vpos=1
     - met on the schematic
   * - opatrak_skewed: \|net charge\| per cycle, equal 1 ns UP and DN pulses at 100 MHz, on 10 pF + 5 kohm shunted by 1 pF
     - at most 10
     - 4.3226
     - fC
     - fs vpos=0
     - met on the schematic
   * - opatrak_skewed: \|net charge\| per cycle, equal 300 ps UP and DN pulses at 100 MHz, on 10 pF + 5 kohm shunted by 1 pF
     - at most 10
     - 8.692
     - fC
     - fs vpos=0
     - met on the schematic
   * - opatrak_skewed: \|net charge\| per cycle, equal 300 ps UP and DN pulses at 25 MHz, on 10 pF + 5 kohm shunted by 1 pF
     - at most 10
     - 10.746
     - fC
     - fs vpos=0
     - missed on the schematic
   * - opatrak_skewed: charge gain (Q(+100 ps) - Q(-100 ps)) / 200 ps on 300 ps pulses, on the loop filter
     - at least 90, at most 110
     - 91.292
     - uA
     - fs vpos=0.5
     - met on the schematic
   * - opatrak_skewed: UP's charge gain (Q(+100 ps) - Q(0)) / 100 ps on 300 ps pulses, on the loop filter
     - at least 90, at most 110
     - 88.776
     - uA
     - fs vpos=0
     - missed on the schematic
   * - opatrak_skewed: DN's charge gain (Q(0) - Q(-100 ps)) / 100 ps on 300 ps pulses, on the loop filter
     - at least 90, at most 110
     - 91.623
     - uA
     - fs vpos=1
     - met on the schematic
   * - opatrak_skewed: \|mean time between UP's and DN's output current falling through half its on-level\|, equal 300 ps pulses
     - at most 20
     - 33.227
     - ps
     - sf vpos=0.5
     - missed on the schematic
   * - opatrak_skewed: SEL high: \|mean time between UP's and DN's output current falling through half its on-level\|, equal 300 ps pulses
     - at most 20
     - 36.95
     - ps
     - sf sel=1 vpos=0.5
     - missed on the schematic
   * - opatrak_skewed: stretch: \|net charge\| per cycle, equal 300 ps UP and DN pulses at 100 MHz
     - at most 3
     - 8.692
     - fC
     - fs vpos=0
     - missed on the schematic (stretch)
   * - opatrak_skewed: stretch: \|mean time between UP's and DN's output current falling through half its on-level\|, equal 300 ps pulses
     - at most 10
     - 33.227
     - ps
     - sf vpos=0.5
     - missed on the schematic (stretch)
   * - opatrak_skewed: stretch: charge gain (Q(+50 ps) - Q(-50 ps)) / 100 ps on 150 ps pulses, on the loop filter
     - at least 90, at most 110
     - 178.98
     - uA
     - sf vpos=0
     - missed on the schematic (stretch)

.. results end

The rows with sel=1 in their place are the second current, run with SEL high. The noise
figure is an estimate from .noise with the pump held static, both sources on, since
ngspice has no periodic noise analysis.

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
     - 0.001494
     - 0.0001887
     - 0.01653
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
     - 0.725
     - not set here
     - not set here
     - %
   * - updn_mismatch_stretch
     - 0.001494
     - not set here
     - not set here
     - %
   * - net_charge
     - 0.206 to 0.336
     - 0.323 to 0.4
     - 3.39 to 4.973
     - fC
   * - power
     - 1.027
     - not set here
     - not set here
     - mW
   * - noise
     - 6.902
     - not set here
     - not set here
     - pA/rtHz
   * - pm_replica
     - 66.4 to 67.65
     - 69.89 to 70.8
     - 63.96 to 65.58
     - deg
   * - pm_buffer
     - 71.89 to 80.89
     - 72.12 to 81.31
     - 71.68 to 80.55
     - deg
   * - startup_bias
     - 25.24 to 25.34
     - 23.62 to 23.7
     - 23.92 to 24.04
     - us
   * - startup_replica
     - 12.24 to 12.56
     - 10.54 to 10.86
     - 12.8 to 12.92
     - us
   * - startup_buffer
     - 0.22 to 1.06
     - 2.34 to 2.88
     - 0
     - us
   * - function_typical
     - 99.69
     - not set here
     - not set here
     - uA
   * - function
     - 98.48 to 99.69
     - 99.48 to 100.3
     - 95 to 98.28
     - uA
   * - model_agreement
     - 0.7344 to 1.193
     - 1.735 to 3.497
     - 1.324 to 3.042
     - fC
   * - replica_crossover
     - 3.014 to 3.23
     - 3.014 to 3.226
     - 2.709 to 2.902
     - MHz
   * - headroom
     - 0.2011
     - 0.101
     - 0.7601
     - %
   * - narrow_net_charge
     - 0.979 to 1.535
     - 1.195 to 1.346
     - 3.332 to 8.323
     - fC
   * - narrow_gain
     - 99.87 to 100.1
     - 108 to 108.5
     - 90.36 to 93.34
     - uA
   * - turnoff_skew
     - 0.521 to 5.042
     - 16.16 to 19.26
     - 0.6836 to 13.5
     - ps
   * - narrow_net_charge_25mhz
     - 0.1063 to 2.209
     - 1.092 to 1.459
     - 1.043 to 10.46
     - fC
   * - narrow_gain_up
     - 97.87 to 98.94
     - 106.5 to 107.1
     - 88.08 to 92.85
     - uA
   * - narrow_gain_dn
     - 100.8 to 102.3
     - 109.1 to 110
     - 90.59 to 98.6
     - uA
   * - off_current
     - 0.02731
     - 0.02177
     - 0.395
     - nA
   * - function_half
     - 49.62 to 49.98
     - 50.03 to 50.31
     - 48.59 to 49.25
     - uA
   * - updn_mismatch_half
     - 0.001472
     - 0.0002502
     - 0.01577
     - %
   * - narrow_net_charge_half
     - 2.729 to 3.085
     - 1.901 to 1.988
     - 3.686 to 6.722
     - fC
   * - turnoff_skew_half
     - 1.081 to 10.7
     - 16.88 to 23.22
     - 5.847 to 13.04
     - ps
   * - model_agreement_half
     - 0.1627 to 1.053
     - 0.6359 to 1.6
     - 0.2746 to 0.7346
     - fC
   * - sel_change
     - 1.428 to 2.4
     - 3.723 to 4.298
     - 4.06 to 5.177
     - fC
   * - narrow_net_charge_stretch
     - 0.979 to 1.535
     - 1.195 to 1.346
     - 3.332 to 8.323
     - fC
   * - turnoff_skew_stretch
     - 0.521 to 5.042
     - 16.16 to 19.26
     - 0.6836 to 13.5
     - ps
   * - narrow_gain_150ps_stretch
     - 119.9 to 123.2
     - 164.1 to 164.9
     - 95.68 to 101.5
     - uA
   * - opatrak_core: core_mismatch
     - 0.001494
     - 0.0001887
     - 0.01653
     - %

.. corners end

.. skewed: written by doc/results.tcl

The skewed configuration of the same run, each row's figures at sf and fs, as above:

.. list-table::
   :header-rows: 1
   :widths: 36 24 24 8

   * - row
     - sf
     - fs
     - unit
   * - updn_mismatch
     - 0.0001664
     - 0.04428
     - %
   * - off_current
     - 0.02155
     - 0.4728
     - nA
   * - function
     - 99.63 to 100.2
     - 94.94 to 98.61
     - uA
   * - net_charge
     - 4.046 to 4.188
     - 2.579 to 4.323
     - fC
   * - narrow_net_charge
     - 3.771 to 3.905
     - 2.698 to 8.692
     - fC
   * - narrow_net_charge_25mhz
     - 4.096 to 4.259
     - 0.4901 to 10.75
     - fC
   * - narrow_gain
     - 106.2 to 106.6
     - 91.29 to 95.41
     - uA
   * - narrow_gain_up
     - 106.7 to 107.4
     - 88.78 to 93.78
     - uA
   * - narrow_gain_dn
     - 105.8 to 106
     - 91.62 to 102
     - uA
   * - turnoff_skew
     - 30.62 to 33.23
     - 9.524 to 31.36
     - ps
   * - turnoff_skew_half
     - 11.44 to 36.95
     - 0.0908 to 24.2
     - ps
   * - narrow_net_charge_stretch
     - 3.771 to 3.905
     - 2.698 to 8.692
     - fC
   * - turnoff_skew_stretch
     - 30.62 to 33.23
     - 9.524 to 31.36
     - ps
   * - narrow_gain_150ps_stretch
     - 177.5 to 179
     - 102.3 to 110.3
     - uA

.. skewed end

.. delays: written by doc/results.tcl

Pin-to-current delays in ps on 1 ns pulses, OUT at VDD/2, from each pin's 50 % crossing to its side's current at half its settled level (the last rise before its fall, so that a turn-on spike is not taken for it), and the turn-off skew, UP's current crossing less DN's in time, with the benches' drive (100 ps edges through 1 kohm on each pin; charge bench of the same run, sf and fs from the skewed configuration):

=======  =====  ======  =====  ======  ==============
corner   UP on  UP off  DN on  DN off  turn-off skew
=======  =====  ======  =====  ======  ==============
tt       218    175     214    173     -4.6 ps
ss_cold  289    230     278    244     -18.4 ps
ff_hot   205    144     196    135     +1.3 ps
sf       258    202     240    232     -34.2 ps
fs       230    164     227    144     +12.5 ps
=======  =====  ======  =====  ======  ==============

.. delays end

At the crossings of the ranges (fast and hot at 1.62 V, slow and hot, slow and cold at
1.98 V, and passives against the transistors' corner) the figures are in the design
notes, misses included.

Noise
-----

The DN units dominate the output noise: their eight fingers (W 10 um, L 5 um) give
2.0 pA/rtHz each at 1 MHz, most of it channel thermal noise. The two 100 kohm filter
resistors (R_UP in the filter, R_BN in the bias) follow at 1.3 pA/rtHz each, then the
UP units.

.. noise: written by doc/results.tcl

Output noise current at 1 MHz by block, both sources on, OUT held at VDD/2, tt: the root of the sum of each block's devices' squared densities from the noise bench's .noise run of the same run:

==============================  ==========
block                           pA/rtHz
==============================  ==========
opatrak_core                    6.62
opatrak_bias                    1.44
opatrak_filter                  1.33
opatrak_replica_amp             0.0876
opatrak_buffer                  0.00296
opatrak_driver                  0.00162
the testbench's resistors       0.00724
all devices                     6.9
==============================  ==========

The five largest devices:

==================================================  ========  ==========
device                                              block     pA/rtHz
==================================================  ========  ==========
xcore.x26                                           core      2.00
xcore.x39                                           core      2.00
xcore.x92                                           core      2.00
xcore.x95                                           core      2.00
xcore.x56                                           core      2.00
==================================================  ========  ==========

.. noise end

This is a static .noise analysis with the switches held on. ngspice has no periodic
noise analysis, so noise that the pulsed pump folds down from the switching frequency and
its harmonics is not included, and only the typical corner was run.

Model
-----

models/opatrak.sv is one real-number SystemVerilog module. Each side's current is a
function of OUT, taken with the UP gate held where the replica servo set it, since the
27 kHz filter holds UPG over a train. A pulse's current starts the side's turn-on delay
after its input rises and stops its turn-off delay after the input falls. At turn-off
the model adds the pulse's switching charge (against its width, from 300 ps to 3 ns)
and the charge that the units' joined drain took from OUT while it followed OUT into the
knee near the rail. The module also gives the pump's own capacitance on OUT, which its
testbench (models/opatrak_tb.sv) adds to the loop filter's shunt. SEL selects the
second set of parameters. The model's outputs go unknown (X, or NaN current) for an
unknown input, and its testbench stops on any unknown output and on a missing or garbled
parameter file.

The model bench (benches/model.tcl) characterises the pump at each corner from block
simulations: fixed-gate sweeps of the bias, core and driver, one-side pulses of five
widths with OUT held at the set point, and 1 ns pulses with OUT held at seven levels
from 0.25 V to 0.6 V from each rail, the range that the trains reach; nearer the rail
the model holds the 0.25 V charge. It then runs the model in Icarus and one transistor
run of the same trains (four 100 MHz cycles of one phase error with 300 ps reset pulses,
each followed by 40 ns without pulses), and compares the charge per cycle at phase
errors of 0, +-0.1, +-0.3, +-1 and +-2 ns. The model_agreement row above holds the
largest difference at every corner and output position to 5 fC, and model_agreement_half
does the same with SEL high.

.. model: written by doc/results.tcl

The model's parameters as the model bench of the same run characterised them (each side's current with OUT at VDD/2 and its delays are those of 1 ns pulses or more):

===================================================  ========  ========  ========
parameter, OUT at VDD/2                              tt        ss_cold   ff_hot
===================================================  ========  ========  ========
UP current, uA                                       100.2     100.7     99.59   
DN current, uA                                       100.2     100.7     99.59   
UP current, SEL high, uA                             50.11     50.36     49.8    
DN current, SEL high, uA                             50.11     50.36     49.79   
UP turn-on delay, ps                                 229.9     298.9     219.5   
UP turn-off delay, ps                                186.6     238.2     159.6   
DN turn-on delay, ps                                 235.7     295       220     
DN turn-off delay, ps                                191.5     258.1     157.4   
UP switching charge of a 300 ps pulse, fC            5.34      5.224     13.62   
DN switching charge of a 300 ps pulse, fC            3.292     1.364     7.429   
capacitance on OUT, fF                               307.6     287.2     347.2   
===================================================  ========  ========  ========

.. model end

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

.. figure:: plots/model_charge.png

   Charge per cycle against phase error, OUT at VDD/2, at the three corners: the
   transistors (solid) and the model (dashed), trains of four cycles with 300 ps reset
   pulses (model bench).

.. figure:: plots/model_error.png

   The model's charge per cycle less the transistors', at every corner and output
   position (model bench). The specification holds it within 5 fC.

.. figure:: plots/noise_spectrum.png

   Output noise current with both sources on, OUT held at VDD/2, at tt (noise bench).
   Below about 300 kHz the thermal noise of R_UP and the transistors' flicker noise
   raise it.

.. figure:: plots/mismatch_samples.png

   (I_UP - I_DN) over their mean at VDD/2 for the 50 fixed-seed mismatch samples at tt,
   sorted, with the mean plus and minus one sigma (ratio bench).

.. figure:: plots/core_layout.png

   The drawn core, 8421 um^2 (the core has not changed since the picture was drawn at
   commit 95d5c54): the UP units (top) and DN units (bottom) in the order D A B R B A D,
   with the groups' switches, bootstrap capacitors and cascodes and the replica's between
   them (``make layout``, pictured by layout/render.py).

Blocks
------

opatrak_bias
   Wide-swing cascode bias from the 20 uA reference: VBN (DN units, through a 100 kohm,
   40 pF filter with bypasses for start-up), the core's cascode gates VCU and VCD
   (filtered by 100 kohm and 20 pF; VCD from a diode of the DN cascodes' type and
   length, VCU from a replica of the UP stack, a diode of the cascodes' type, length and
   density on a device of the units' type and length, so that the UP cascodes keep
   their saturation at VDD - 0.5 V hot), the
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
   filter. The window's lower edge is a resistor drop and a short, wide catch pair
   below VDIO, so that it keeps room at 1.62 V and -40 C with fast PMOS.

opatrak_buffer
   Unity-gain buffer holding IDLE at OUT: native NMOS pair, folded-cascode first stage,
   NMOS common-source output with a PMOS load of 150 uA, Miller-compensated (4 pF).

opatrak_driver
   Two three-stage branches a side from each pin, one for the OUT-path gates and one for
   the IDLE-path gates: an always-on transmission gate and two inverters against three
   inverters, the gate standing in for one inverter's delay so that the two phases'
   mean delays match, with an output pair for each gate line of each group. Each
   group's new path closes before its old one opens, and with the benches' drive UP and
   DN turn off together within 20 ps at tt, ss_cold and ff_hot (ss_cold is the
   narrowest margin), though not at two crossings of the ranges with OUT at 0.5 V
   (design notes). Each output inverter
   has a wide series device on the edge that starts a pulse and a small holder at its
   idle level; in group B SEL turns them off and on, so that SEL high holds group B on
   IDLE, and in group A they are tied so that both groups load and delay alike.

Integration
-----------

- Loop filter. The benches load OUT with 10 pF in series with 5 kohm, shunted by 1 pF.
  The pump itself puts about 300 to 350 fF on OUT (model table, fitted from 0.25 V to
  0.6 V from each rail), which adds to the shunt capacitor. Four 100 MHz cycles of 2 ns of phase error take OUT about 180 mV past its
  set point at the range ends; the currents hold within the headroom row down to 0.4 V
  and up to VDD - 0.4 V, and the model covers what they do beyond.
- Reference. IREF must sink 20 uA from the pin into an outside reference. The benches
  feed it from an ideal current source from VDD with 10 Mohm beside it. The pump's
  current scales with the reference, with no trim.
- SEL. SEL is static and takes effect at once, whatever UP and DN are doing. It moves
  only the second group of each side, so the replica, the bias and the power stay as
  they are. The sel_change row holds the charge error of the cycle in which SEL changes.
- Start-up. From a discharged loop filter with UP held, the bias, the replica servo and
  the idle buffer settle within the start-up rows (under 26 us from the supply at 90 %
  on the start-up bench's 10 us supply ramp; a faster ramp takes longer).
  The UP gate is clamped near VDIO, so that UP is not held off while OUT is near 0 V;
  the start-up bench starts from that state.
- Logic. The pump has no synthesised logic. The switch driver and its SEL gating are
  transistor cells, designed and verified as analog blocks, so no logic bench,
  OpenROAD flow or logic fault applies.

Not verified
------------

- Noise in the pulsed pump: the noise figures are a static .noise estimate at tt only.
- Phase-detector pulses narrower than 300 ps.
- Drives on UP and DN other than the benches': no bench of the project's drives the pins
  from standard cells or unequally, so the failure with equal inv_2 cells stated under
  the operating conditions rests on runs outside the benches.
- Mismatch other than at tt, VDD/2, with 50 fixed-seed samples (the mismatch_sigma row);
  the drawn core's mismatch follows the schematic's device sizes, since extraction is of
  capacitance only.
- Blocks other than the core are schematics with estimated wire loads; they are not
  drawn.
- The crossings of the ranges are run outside CI and recorded in the design notes, with
  their misses (narrow_gain at ff_hot and 1.62 V, turnoff_skew at ss_hot and at ff_hot
  with capacitors high, OUT at 0.5 V).
- Reference rates between 25 MHz and 100 MHz, and the 25 MHz rate for anything but the
  net charge of 300 ps pulses.
- The skewed corners sf and fs for anything but the rows of the skewed configuration
  (the timing and charge rows, updn_mismatch and off_current).
- The model's current within a pulse: it is a charge model, and lumps each pulse's
  switching charge into 100 ps after turn-off.
