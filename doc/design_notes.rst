Design notes
============

Each entry is a design failure met, with its cause and its fix. Figures name the run that
gave them: a ``signoff sim`` of the named bench at the named corner (on the extracted core
once it was drawn, on the schematic before and where that is said), a probe from
benches/probes (``tclsh benches/probes/run.tcl PATCH BENCH CORNER`` applies a probe patch
to a copy of the tree and runs one bench on the schematic, and signoff/probes/paths.toml
splits group A's charge by path and its current after turn-on), or a commit named with
the bench that was run on it. Where an entry of the quiet-steering core gives a probe's
figure without naming a commit, the probe ran on the circuit of commit 95d5c54 with the
benches at reltol 1e-6, and "the tree" is that circuit with no probe patch, on the same
schematic core. The entries of the quiet-steering core come first; those of the first
circuit follow them as they were written then.

Steering cascodes with kicked gates (tried, not landed)
-------------------------------------------------------

The landed switching rests on two fixed cancellations: the bootstrap MIMs kick the off
cascode's source by C x VDD, and make-before-break comes from slow opening edges. The
charge split below shows where that fails. We tried a form without either, on the
schematic, and did not land it.

The form takes out the switch pairs. Each path's cascode steers by its own gate: the
gate sits on VCU or VCD while the path is on and is lifted towards its rail through a
20 fF MIM from the path's steering line while it is off. A pass pair refreshes the gate
to its line while the path is on, and an off device holds an off gate towards the rail
at DC. The joined drain is the source of both cascodes, so there is no floating node,
nothing left to drain into OUT and no sag to share at turn-on. The driver is a phase
generator whose two lines part by one stage, with a transmission gate in the UP path so
that both sides pass the same number of stages. Cascodes are L 0.35 and the cascode
lines unfiltered, since the refresh draws charge from them each cycle.

Probe steering_cascodes (``tclsh benches/probes/run.tcl benches/probes/steering_cascodes.patch
BENCH CORNER VPOS``, schematic; sf through ``signoff sim signoff/opatrak_skewed.toml`` on a
copy with the patch applied):

=================================  =====================  =====================  =====================
figure (vpos 0.5 unless named)     tt                     ss_cold                ff_hot
=================================  =====================  =====================  =====================
narrow qnet, fC (100 / 25 MHz)     1.43 / 1.41            0.97 / 0.76            2.87 / 3.13
tail_up / tail_dn at 25 MHz, fC    0.02 / -0.01           -0.02 / 0.01           0.07 / -0.01
narrow gain UP / DN, uA            100.78 / 105.13        97.78 / 103.59         94.32 / 98.79 (vpos 0)
turnoff_skew, ps (SEL low / high)  10.67 / 17.36          6.73 / 14.91           16.72 / 20.45
=================================  =====================  =====================  =====================

The tail is gone and the charge per cycle no longer depends on the rate. Four things
kept it from landing:

- A floating gate carries its charge from cycle to cycle, so a landing error at turn-on
  is only removed by the refresh. At sf the function bench's trains read UP's own gain
  as -58 uA (vpos 0.5): the OUT gate landed 87 mV below VCU, the joined drain dipped by
  60 mV, and both cascodes conducted for about 75 ps, since the UPI line's path has a
  series-NMOS NAND that is slow there.
- With SEL low the skew reads 0.68 to 5.80 ps at sf and 15.26 to 26.29 ps at fs, but
  with SEL high it reaches 20.45 ps at ff_hot (vpos 0.5), 30.83 ps at fs (vpos 1) and
  231.95 ps at sf (vpos 0).
- It takes 1.076 mW at tt (charge bench, vpos 0.5), over the 1.05 mW aim, against
  1.027 mW for the landed circuit in the CI run of commit c71f6b0.
- The pin-to-current delays grow to 230 to 465 ps, against 200 to 290 ps.

Probe steering_inner_refresh drives each refresh pair only inside its path's on phase
(the second half through a local inverter), with kick capacitors of 10.6 fF and 7.6 fF
and final stages twice as wide. It reads UP's gain at ss_cold as 119.69 uA against
DN's 103.91 uA (vpos 0), and the skew as 25.28 ps (tt), 19.43 ps (ss_cold) and
31.14 ps (ff_hot): the local inverter keeps the refresh on for the first part of the
kick at turn-off, and the smaller kick turns the cascodes off later in the edge. A
third trial, with standard PMOS cascodes so that VCU sits low enough for an NMOS-only
refresh at every corner, moved the skew far outside its row; it was not kept as a
probe, so no figure of it is given here.

What the form still needs is a refresh that acts only inside each phase at every
corner, two steering lines that part by one fast stage at any P/N skew, and the trains
at sf checked from the first cycle. The rows that the landed switching misses stay in
signoff/pending with these trials recorded against them.

Replica amplifier's window at 1.62 V and -40 C
----------------------------------------------

At sf the replica loop did not regulate (design review, finding 40). The lower edge of
UPR's window is vgc + V_SG(XMKP), with vgc = VDIO - V_SG(XMRP). At sf VDIO is only
0.74 V and an L 3 lvt PMOS needs about that much V_SG at a microampere or two, so vgc
was pushed to 17 mV (entry "Rows of the switching on the landed circuit"), XMRB went
into triode and the edge landed on VDIO.

The catch pair is now short and wide (XMKP 240/1.5, XMRP 140/1.5 at the catch's
density), and most of the edge's offset is the drop of a resistor (XRL) between VDIO and
XMRP's source. The amplifier's current is unchanged. On the extracted core (``signoff
sim`` of the dc bench, commit 6313bb4, XRL at 31 kohm) the UP/DN mismatch read 0.019 %
at sf, 0.045 % at fs, 0.0014 % at tt, 0.00015 % at ss_cold and 0.017 % at ff_hot, and
the loop bench 66.2 to 67.5 deg and 3.01 to 3.22 MHz at tt, 70.8 to 71.9 deg at ss_cold
and 63.6 to 65.3 deg at ff_hot.

At 31 kohm ``make corners`` (commit bad4055) found the catch engaged at the crossing
ss_cold_rc_low, where the resistor's drop is least: the loop bench read an offset of
-6.9 to -9.6 mV between REP and OUT, a crossover of 2.01 to 2.33 MHz and 89 to 90 deg,
and the replica never settled within 5 mV of OUT in the start-up bench (61 us, the
window's length). The same offset, 0.1 mV, was already there at ss_cold. XRL is now
47 kohm (commit f410308, schematic; the 31 kohm column is the same circuit with XRL at
31 kohm unless marked):

==========================  ===================================  ===================================
bench and corner            31 kohm                              47 kohm
==========================  ===================================  ===================================
loop, ss_cold_rc_low,       -10.25 mV, 1.98 MHz, 90.0 deg        -0.035 mV, 3.63 MHz, 68.7 deg
vpos 1
loop, ss_cold, vpos 1       -0.13 mV, 2.95 MHz, 71.8 deg         -0.020 mV, 3.02 MHz, 70.9 deg
                            (extracted, commit 6313bb4)
startup replica,            61 us (never settled)                9.12 to 9.34 us
ss_cold_rc_low
window_op, sf               vgc 88.3 mV, XMRB 46.0 mV over       vgc 75.7 mV, XMRB 33.4 mV over
                            V_dsat, UPR 7.9 mV below VDIO        V_dsat, UPR 5.7 mV below VDIO
dc, sf, mismatch            0.019 % (extracted)                  0.00016 %
==========================  ===================================  ===================================

The larger drop lowers the edge by about 13 mV, which lets UP run a little higher when
OUT starts near 0 V; the start-up bench at ss_cold and ff_hot reads as before (23.6 and
23.9 us for the bias, 10.5 to 12.9 us for the replica). How far UP's current can rise at
the lower edge at the hot corners was not run with a bench of the project's.

Where each side's charge goes
-----------------------------

Probe charge_split (``tclsh benches/probes/charge_split.tcl CONFIG CORNER 0``) runs the
narrow benches at 100 MHz and 25 MHz on the extracted core and splits each side's charge
per 300 ps pulse into the units' current over the pulse (on-level times the time
between the current's half-level crossings), the tail from 2 ns after the pin falls to
the next pulse, and the switching charge, which is the rest. At vpos 0, commit bf0e5ea:

==========  ======  ================================  ================================
corner      side    100 MHz: total / units /          25 MHz: total / units /
                    switching / tail, fC              switching / tail, fC
==========  ======  ================================  ================================
ff_hot      UP      36.53 / 23.63 / 3.21 / 9.69       38.63 / 21.96 / 0.64 / 16.02
ff_hot      DN      28.17 / 22.80 / 3.60 / 1.77       28.10 / 22.67 / 3.30 / 2.13
ss_cold     UP      30.55 / 24.30 / 6.09 / 0.16       30.67 / 24.23 / 5.82 / 0.62
ss_cold     DN      29.20 / 26.15 / 3.07 / -0.02      29.21 / 26.13 / 3.05 / 0.03
sf          UP      33.43 / 24.72 / 8.10 / 0.61       33.78 / 24.52 / 7.31 / 1.96
sf          DN      29.51 / 28.68 / 0.90 / -0.06      29.50 / 28.65 / 0.92 / -0.06
fs          UP      35.18 / 23.45 / 2.30 / 9.44       37.14 / 21.48 / 0.06 / 15.60
fs          DN      26.44 / 20.85 / 4.68 / 0.92       26.33 / 20.78 / 4.28 / 1.27
==========  ======  ================================  ================================

- Hot (ff_hot, fs) the net charge is UP's tail: the off OUT cascode's source is left
  above cut-off after the bootstrap kick and drains into OUT for the rest of the cycle,
  9.4 to 9.7 fC in 10 ns and 15.6 to 16.0 fC in 40 ns. DN's tail is 0.9 to 2.1 fC.
- Cold (ss_cold, sf) the tails are small and UP's excess is switching charge, 5.8 to
  8.1 fC against DN's 0.9 to 3.1 fC: the kick overshoots there.
- UP's units' part is 1.9 to 4.0 fC below DN's cold and 0.7 to 2.6 fC above it hot,
  so the two sides' pulses are not of one width at the skewed and extreme corners.

The cancellation that sets all three is the fixed kick, which is what the steering
trial above removes.

The stack at the range ends
---------------------------

The single VCU diode put the UP cascodes 13 mV (ff_hot) and 37 mV (fs) into triode with
OUT at VDD - 0.5 V, while the units kept 68 to 70 mV (design review, findings 28 and
37). VCU now comes from a replica of the UP stack: a diode at the cascodes' type, L and
density at 20 uA, above an lvt PMOS of the units' L whose gate is on the diode's gate.
Its V_SD, the distance of the joined drains from VDD, is set by the leg current whether
it is in triode or not. Its width trades the cold units against the hot cascodes, and
the replica loop sets the limit:

- At 12 um the cascodes still fell 46 to 66 mV short at ff_hot and fs.
- At 18 um every unit and cascode was saturated at 0.5 V and VDD - 0.5 V at every
  corner, with 6 to 8 mV to spare at the thinnest. But the cold units then sit so near
  their knee that the replica unit's gain drops: the loop bench at ss_cold, vpos 1 read
  a crossover of 2.01 MHz (schematic; 2.94 MHz with the single diode and 2.81 MHz at
  15 um), and the CI run of commit 2e7d616 read replica_crossover 2.08 MHz there,
  against its row's 2 MHz.
- At 40 um the units fell 70 to 104 mV into triode at ss_cold, ff_hot, sf and fs.

15 um is kept. The DN stack was already saturated at 0.5 V and keeps its diode.

Probe stack_op (``tclsh benches/probes/stack_op.tcl``, schematic, the circuit of commit
fecbc82), least V_DS - V_dsat in mV of a group's unit / cascode, UP and DN held on (the
replica's devices are within 6 mV of the group's):

==========  ===============  ===============  ===============  ===============
corner      DN at 0.4 V      DN at 0.5 V      UP at VDD-0.5 V  UP at VDD-0.4 V
==========  ===============  ===============  ===============  ===============
tt          50 / 21          53 / 120         52 / 96          42 / -3
ss_cold     64 / 68          66 / 168         28 / 177         24 / 77
ff_hot      18 / -43         30 / 55          62 / -5          34 / -103
sf          48 / 91          49 / 191         26 / 188         23 / 89
fs          31 / -72         51 / 25          59 / -24         27 / -122
==========  ===============  ===============  ===============  ===============

The units are saturated everywhere, and the DN cascodes at 0.5 V. The UP cascodes at
VDD - 0.5 V are still 5 mV (ff_hot) and 24 mV (fs) into triode, against 13 mV and 37 mV
with the single diode. Hot, the UP stack needs 441 mV (ff_hot) and 463 mV (fs) for its
unit, switch and cascode, against the 500 mV that VDD - 0.5 V leaves, so a replica bias
can only share out a margin of 37 to 59 mV, and the cold units need theirs from the same
device. Wider UP cascodes or a lower unit overdrive, both a change of the core, are the
levers left; at 0.4 V and VDD - 0.4 V the cascodes fall 43 to 122 mV short hot with any
bias.

Rows of the switching on the landed circuit
-------------------------------------------

The rows that see the switching at 25 MHz, per side, with UP and DN low and at the
skewed corners were run on the landed circuit (the circuit of commit 4bc2249, unchanged)
in the CI run of commit c71f6b0 (``.ci/run`` on a clean clone, extracted core), and
gave the same figures in a ``signoff run`` of commit 82b2148 before it. Figures at
vpos 0 / 0.5 / 1, or the one figure of a row without output positions; misses are
marked with an asterisk:

========================  ======================  ======================  ======================
row                       tt                      ss_cold                 ff_hot
========================  ======================  ======================  ======================
narrow_net_charge_25mhz   2.14 / 1.36 / 0.12      1.45 / 1.34 / 0.91      10.33* / 5.90 / 0.70
narrow_gain_up, uA        97.97 / 98.30 / 99.19   107.44 / 107.34 /       88.18* / 88.74* /
                                                  106.56                  93.20
narrow_gain_dn, uA        102.29 / 101.57 /       109.11 / 109.93 /       98.61 / 92.07 / 90.54
                          100.75                  109.37
turnoff_skew_half, ps     1.20 / 10.83 / 8.56     17.24 / 23.57* /        5.98 / 12.84 / 11.47
                                                  21.07*
off_current, nA           0.027                   0.022                   0.419
tail_up / tail_dn at      6.76 / 2.80 (vpos 0)    0.53 / 0.02 (vpos 0)    15.94 / 2.14 (vpos 0)
25 MHz, fC
========================  ======================  ======================  ======================

=========================  =================================  =================================
row                        sf                                 fs
=========================  =================================  =================================
updn_mismatch, %           6.36*                              0.045
off_current, nA            0.022                              0.488
function, uA               96.75 / 97.35 / 96.80              95.50 / 98.64 / 94.63
net_charge, fC             2.09 / 1.79 / 1.71                 4.21 / 3.59 / 2.30
narrow_net_charge, fC      1.81 / 1.89 / 1.80                 8.51 / 5.65 / 2.17
narrow_net_charge_25mhz    2.06 / 2.14 / 1.92                 10.53* / 5.29 / 0.06
narrow_gain, uA            103.75 / 103.99 / 103.61           95.50 / 91.37 / 92.92
narrow_gain_up, uA         101.86 / 102.14 / 101.68           88.93* / 89.54* / 94.33
narrow_gain_dn, uA         105.64 / 105.85 / 105.55           102.07 / 93.20 / 91.52
turnoff_skew, ps           32.51* / 34.17* / 31.51*           31.25* / 9.43 / 10.05
turnoff_skew_half, ps      12.07 / 37.80* / 35.07*            24.14* / 0.06 / 1.53
=========================  =================================  =================================

The misses stand in signoff/pending, so both configurations end SIGNOFF OPEN:

- At 25 MHz the off OUT cascode's charge has the whole cycle to arrive. At ff_hot, vpos 0
  UP delivers 15.9 fC after 2 ns from its pin's fall against DN's 2.1 fC, and at ss_cold
  neither side delivers 1 fC. It is the same charge that the review measured (finding 26).
- UP's own gain misses at ff_hot and fs, where the averaged row reads 90.4 uA and up; DN
  meets 90 uA everywhere, with 0.5 uA to spare at ff_hot, vpos 1.
- The turn-off skew misses at both skewed corners and, with SEL high, at ss_cold.
- updn_mismatch misses at sf, which no earlier run had seen. The dc bench's operating
  point at sf (OUT at VDD/2) shows the replica loop not regulating: REP sits at 0.19 V
  against OUT at 0.80 V, UPR at 0.742 V against VDIO at 0.743 V, and the window
  reference's gate vgc at 17 mV (90 mV at ss_cold, in the amplifier's comment). With
  vgc at the rail the lower edge of UPR's window comes up to VDIO, the catch XMKP holds
  UPR there, and UP stays at what a gate of VDIO gives, 94.4 to 95.1 uA. It is finding
  40 of the design review; the window's lower edge is still to be given room.
- The current into OUT with UP and DN low is under 0.5 nA at every corner, 100 times
  inside its row, since the landed off paths keep no current.
- The model bench, re-characterised with its options kept (entry "Options dropped by
  reset in the model bench"), reads model_agreement 0.75 fC to 3.45 fC (ss_cold, vpos 0)
  and model_agreement_half 0.15 fC to 1.63 fC, against 3.90 fC and 1.68 fC at worst in
  the landing's CI.

The delay crossings now take the last rise of a side's current through half its level
before its fall, so that a turn-on spike that crosses and comes back is not taken for
the rise. On the landed extracted core at fs, vpos 1 (charge bench, 1 ns pulses) no
such spike crosses: both rules give UP's on-delay as 213.37 ps, against the 89 ps that
the review read with its own bench. The known-answer case charge_turn_on_spike holds the
rule.

Bench cost
----------

We tabled each bench's CPU time from one ``make check`` of the landed circuit (commit
7cb4c14), sampling each ngspice and Icarus process's CPU time once a second. The runs of
the first minute, before the sampling began, are taken from their folders' wall time
(marked \*), when eight runs shared the eight cores. The three columns on the left are
that make check, the three on the right the CI run of commit c71f6b0 (``.ci/run`` on a
clean clone, empty HOME), sampled in the same way. A run is one corner, output position
and mode; a fault's runs rerun its row at every corner.

===================================  ====  =========  =======  ====  =========  =======
bench                                runs  s a run    s        runs  s a run    s
===================================  ====  =========  =======  ====  =========  =======
model                                18    219.1      3944     18    212.3      3821
function                             19    52.7\*     1000     19    40.6       771
narrow                               18    59.9       1078     18    14.9       268
narrow_function                      9     50.8       457      9     35.2       317
charge                               9     52.0\*     471      9     14.3       128
sel_change                           9     40.1       361      9     17.5       158
narrow_25mhz                         -     -          -        9     10.4       93
dc                                   6     52.5\*     315      6     62.1       372
ratio                                50    6.0\*      322      50    6.8        340
loop                                 9     5.0\*      53       9     5.8        53
buffer                               9     5.0\*      51       9     5.9        53
startup                              9     4.0\*      43       9     4.6        42
noise                                1     1.0\*      1        1     0.8        1
cidle_on_upg, fault model            9     228.5      2057     9     191.7      1726
swapped_dn_switches, fault function  1     49.8       50       1     40.3       40
miller_cap_on_sense_pin, fault loop  9     5.6        50       9     5.8        52
swapped_replica_inputs, fault loop   9     4.8        43       9     5.0        45
opatrak_core dc                      3     58.1       174      3     55.2       166
opatrak_skewed function              -     -          -        6     38.9       234
opatrak_skewed narrow_function       -     -          -        6     34.3       206
opatrak_skewed narrow                -     -          -        12    13.7       164
opatrak_skewed dc                    -     -          -        2     64.4       129
opatrak_skewed charge                -     -          -        6     13.5       81
opatrak_skewed narrow_25mhz          -     -          -        6     10.1       61
total                                                 10471                     9319
===================================  ====  =========  =======  ====  =========  =======

The make check of commit 7cb4c14 shared the machine with other runs and took 47 min
30 s (spec phase 1304 s, faults 1430 s); the landing's CI had taken 38 min 53 s. The CI
run of commit c71f6b0 took 25 min 20 s: the spec phase of signoff/opatrak.toml 867 s,
its faults 449 s, signoff/opatrak_core.toml about 1 minute and signoff/opatrak_skewed.toml
122 s. The model bench's CPU time hardly fell, since its converged characterisation costs
more (entry "Options dropped by reset in the model bench"), but its wall time halved, and
the faults phase, which reruns model_agreement two runs at a time, fell from 1196 s in
the review's release run to 449 s.

The transient benches got cheaper in three ways, each shown against the former run at
one corner (``tclsh benches/probes/run.tcl PATCH BENCH CORNER VPOS``, schematic core):

- Steps. The charge, SEL-change and function benches held steps of 10 ps or 20 ps over
  the whole run, and the model bench 20 ps. Near the edges the truncation-error control
  at reltol 1e-6 already takes steps of 0.05 ps to 3 ps, so the limit bound only
  between the edges, where nothing moves; it is now 100 ps. The probe former_steps puts
  the former limits back. Against it: narrow at ss_cold, vpos 0.5, 1.5416 fC both and a
  skew of 12.589 ps against 12.595 ps (17.188 ps against 17.171 ps with SEL high);
  narrow_function there 107.57 uA both, each side's gain equal to 0.01 uA; charge at tt,
  vpos 0.5, 0.735 fC against 0.724 fC and 2.8185 ps against 2.8154 ps; sel_change there
  3.115 fC against 3.114 fC; model_agreement at ss_cold, vpos 1, 4.263 fC against
  4.269 fC. The gain and skew stay within the 0.1 uA and 0.05 ps that the bench
  tolerance entry accepts, and reltol stays at 1e-6.
- Settling cycles. The charge bench ran 10 cycles before its 10 measured ones; each
  cycle's net charge settles within 3 cycles of the operating point (tt, vpos 0.5, 1 ns:
  0.282, 0.295, 0.301 fC and then 0.300 to 0.302 fC), so it now runs 4 and measures 4.
  The landed make check and the new bench read narrow at ss_cold, vpos 0.5 (extracted)
  1.315 fC both, and a skew of 19.587 ps against 19.595 ps. At ff_hot, vpos 0 the net
  charge walks OUT up by about 0.7 mV a cycle, and the charge follows OUT (8.27 fC in
  cycle 4, 8.04 fC in cycle 11), so the new window, nearer the set point, reads
  8.22 fC against 7.95 fC. The 25 MHz bench runs 2 cycles and measures 2. The SEL-change
  bench now changes SEL in cycles 4 and 10 instead of 6 and 12; in cycles 4 and 8 the
  fall read 0.26 fC against 1.10 fC at tt, since the pump had not settled in its new
  mode, so six cycles stay between the changes.
- The model bench runs its knee pulses and its trains in processes of their own beside
  the pulses and the sweeps, which need the operating point first; a run then takes
  about as long as its trains. Its knee levels start 0.25 V from the rail instead of
  0.1 V, since the trains keep OUT about 0.3 V from either rail: 7 levels instead of 10.
  The fitted capacitance on OUT then comes from the steps among those levels, not from
  the step deep into the knee, and reads 283 fF instead of 371 fF at ss_cold, vpos 1;
  model_agreement there read 3.73 fC with ten levels (probe ten_knee_levels, applied to
  a copy and run on the extracted core) and 3.42 fC with seven.

The function bench's trains are also reordered (entry "A train's charge depends on the
train before it") and its run is 401 ns instead of 321 ns; the option fix of the entry
"Options dropped by reset in the model bench" makes the model's characterisation dearer.
The faults phase reruns model_agreement at every corner and output position with two
runs at a time, so the model bench's run time sets it.

Options dropped by reset in the model bench
-------------------------------------------

The model bench's pulse and knee decks set ``option method=gear reltol=1e-6`` once,
before the operating point, and ran each mode's transient after ``reset``. ngspice's
reset throws away what the option command set: a short RC and diode deck (probe
reset_options.sp, run with ngspice -b) took 198 timepoints at the default, 1204 with the
options, 198 again after a reset, and 1204 once they were set again. Those two decks
therefore ran at reltol 1e-3 with the trapezoidal rule, which the entry "Bench
tolerance" found unconverged; the trains and every other bench set their options once
and never reset. It showed when the step limit went from 20 ps to 100 ps: the charge of
a 1 ns pulse of one side with OUT held moved by about 1 % (UP 103.17 fC to 102.20 fC,
DN 102.67 fC to 101.29 fC at ss_cold, vpos 1, extracted), where the charge and function
benches moved by 0.02 fC at most. The options are now set again after each reset. The
probe options_lost_at_reset takes the fix out again (model bench at ss_cold, vpos 1,
schematic core):

=============================  ===================  =================
figure                         options set again    options lost
=============================  ===================  =================
UP switching charge, 300 ps    4.28 fC              7.24 fC
DN switching charge, 300 ps    1.18 fC              2.81 fC
UP / DN turn-on delay          278.6 / 275.9 ps     280.7 / 285.3 ps
model_agreement                4.26 fC              3.74 fC
model_agreement_half           1.20 fC              1.85 fC
=============================  ===================  =================

The converged characterisation agrees less well there on the schematic; on the extracted
core, which the rows run, model_agreement reads at most 3.45 fC over the corners (entry
"Rows of the switching on the landed circuit").

A train's charge depends on the train before it
-----------------------------------------------

The function bench ran trains of one sign in turn, the leading train after a lagging
one and the lagging train after a leading one. Its order is the bench's and not the
loop's, and it moves the figure. The probe window_history (signoff/probes/history.toml,
the function bench's 300 ps trains with 100 ps of phase error in an order that puts each
kind of train after each other kind) reads, in fC a cycle at vpos 0.5:

=======  ===============  ===============  ===============  ===============
corner   lead after zero  lead after lag   lag after zero   lag after lead
=======  ===============  ===============  ===============  ===============
tt       11.203           11.215           -8.785           -8.787
ss_cold  12.052           12.140           -9.675           -9.816
ff_hot   15.077           15.076           -3.012           -3.009
=======  ===============  ===============  ===============  ===============

At ss_cold a train takes about 1 % of the train before it (a train of no error reads
1.204 fC after a leading train and 1.432 fC after a lagging one), so alternate signs
add 1.1 uA to the gain: 109.78 uA against 108.64 uA from trains that each follow one of
no error. At tt and ff_hot the effect is under 0.1 uA. The node that carries the state
across the 40 ns tail was not probed. Each signed train of the function bench now
follows a train of no error, and the charge of no error is the mean of the two trains
of no error that follow the signed ones, so that each side's own gain (UP's from the
leading train, DN's from the lagging one) sees the same history. From those trains the
landed circuit's sides read UP 107.34 uA and DN 109.93 uA at ss_cold, 98.30 uA and
101.57 uA at tt, and 88.79 uA and 92.09 uA at ff_hot (vpos 0.5, probe).

Real-number model against the transistors
-----------------------------------------

The model (models/opatrak.sv) integrates each side's current against OUT over its
delayed pulse on its own copy of the loop filter, and adds each pulse's switching charge.
The model bench (benches/model.tcl) takes its parameters from runs of the pump's blocks
at the run's corner and compares its charge per cycle with one transistor run of trains
at phase errors from -2 ns to 2 ns, on 300 ps pulses. It took five attempts to bring the
largest difference within the 5 fC of the specification. The figures below are the
model bench at the named corner and output position, on the extracted core; attempts 2
to 5 were compared on the transistor trains of the first run of attempt 2, which are the
same deck and circuit.

1. Pulses of one side alone, with OUT held at the set point, each 10 ns after the last
   (commit 931f833 before its fix). tt, vpos 0.5 read 22.72 fC. A side's first pulse
   after a long idle time takes back 15 to 20 fC more at turn-on than one that follows a
   pulse 10 ns earlier: UP delivered 14.0 fC in a first 300 ps pulse and 30.7 fC in a
   later one (tt, OUT held). The off path's cascode source sags for longer than a cycle.
   Fix: each side's measured pulses follow a pulse of their own side a slot earlier, as
   in a 100 MHz train. tt, vpos 0.5 then read 1.21 fC, but the ends of the range missed:
   10.05 fC at ff_hot, vpos 0 (-2 ns), 8.50 fC at ff_hot, vpos 1 (+2 ns), 5.78 and
   6.02 fC at ss_cold.
2. The misses are at the range ends, where four cycles of one sign take OUT to 0.32 V.
   There the conducting cascode leaves saturation and the units' joined drain follows
   OUT down (0.293 V to 0.238 V with OUT held at 0.3 V, ff_hot), taking about 25 fC
   from OUT that it gives back to IDLE after turn-off (0.5 ns, 1 ns and 2 ns pulses with
   IDLE at the set point lost 20.9, 24.6 and 26.2 fC against the same pulses with IDLE
   at OUT's level). The model got a knee charge, taken at OUT's voltage at turn-off
   from 1 ns pulses with OUT held at ten levels near each rail. A first table read the
   charge of OUT's own step into each level as knee charge; taken instead as the
   difference of two runs, IDLE at the set point and IDLE at OUT's level, the step
   cancels. The correction overshot: +6.35 fC at ff_hot, vpos 0 and -5.99 fC at vpos 1.
3. A time constant for the joined drain to follow OUT, from 0.5 ns and 1 ns pulses at
   one level (260 ps at ff_hot, 90 ps at ss_cold, none on the UP side) changed the
   figures by less than 1 fC: 6.95 and 6.50 fC. Its fit from two widths also failed on
   a circuit with a wiring fault in the filter cell, so it was dropped again.
4. The model's OUT fell about 30 mV further than the transistors' in those trains. The
   pump's own capacitance on OUT, 350 to 400 fF (cascode drains, wiring, the amplifiers'
   gates), was missing from the model's filter. It is now taken from the holding
   source's charge at OUT's steps in the same run and added to the shunt capacitance.
   The range ends then read 2.22 fC (ff_hot, vpos 0) and 5.28 fC (ss_cold, vpos 0), and
   every small phase error at ff_hot, vpos 0 read about -3 fC.
5. The UP side's knee table started at VDD - 0.6 V, where it read -3.9 fC at ff_hot,
   and that value held for every UP pulse at vpos 0. With OUT at the set point the two
   runs are the same pulse, so the knee charge is zero there by its definition, and the
   table now closes at the set point. Every corner and output position then read within
   4.15 fC (ss_cold, vpos 1, +2 ns).

The model is a charge model, and the current over a pulse is only as good as that: the
spikes at the edges are lumped into a 100 ps pulse after turn-off.

Second current
--------------

SEL high holds group B of each side on IDLE, so the pump delivers 50 uA from group A
alone. The gating is in the driver's output stage. No gate enters the signal path. Each
output inverter has a series device on the edge that starts a pulse and a holder at its
idle level:

==========  ==============  ==============================  ==========================
line        pulse-start     series device (group B gate)    holder (group B gate)
==========  ==============  ==============================  ==========================
UPN         fall            NMOS footer, 52 um (SEL_B)      PMOS to VDD, 0.42 um (SEL_B)
UPI         rise            PMOS header, 140 um (SEL)       NMOS to VSS, 0.42 um (SEL)
DNP         rise            PMOS header, 112 um (SEL)       NMOS to VSS, 0.42 um (SEL)
DNI         fall            NMOS footer, 14.4 um (SEL_B)    PMOS to VDD, 0.42 um (SEL_B)
==========  ==============  ==============================  ==========================

The edges that end a pulse stay direct on both sides, so UP and DN keep the same
structure. Group A has the same devices with the series devices tied on and the holders
tied off, so that both groups load and delay alike. SEL is buffered by two inverters
(SEL_B, then SEL again), and the pin sees a 1.5/3 um inverter.

Each group-B rail also has a 0.42 um tie to its supply with SEL high. Without it, with
SEL high and UP and DN low, all four group-B rails float between two off devices. The
operating point of the function bench then failed at ss_cold (gmin and source stepping
both failed) and the transient started from a state that settled over the run, so
function_half read 41.40 / 49.28 / 53.98 uA. With the ties the same run reads 50.07 uA
at vpos 0 and the operating point converges.

The series devices slow the edges that start a pulse, and the narrow-pulse gain at
ss_cold follows that delay closely: with 16-times headers and footers and no other
change, UP's turn-on came 5.3 ps later and narrow_gain read 110.63 uA at ss_cold, vpos 0.5
(109.72 uA before). The slow edges suffer most. The UPI rise came 18 ps late at ss_cold
with a 4-times header and 5 ps late with a 16-times one. We therefore sized the output
stage and the inverters that drive it (XUA, XUC, XDA, XDC) again with the series devices
in place, by a damped least-squares search on short narrow-pulse runs at tt, ss_cold and
ff_hot (vpos 0.5, extracted core). The pin-to-current delays of the four edges now match
the driver of 893e13a within 0.9 ps at all three corners (within 0.15 ps at ss_cold). The
search paid for this on the UPN lines, whose mid-swing crossings moved by up to 4.7 ps
(the rise later, the fall earlier). The other lines' crossings moved by 1.6 ps at most.
The widths moved by up to 10 % (XUC1 4.2 to 3.8 um, XUI1 6.45 to 6.05 um, XUN1 6.45 to
6.81 um).

The delays match, but the edges are shaped differently near the switch thresholds, so
some sel=0 figures moved a little. The narrow-pulse net charge rose by 0.5 to 0.7 fC
(7.95 fC at ff_hot, vpos 0, limit 10). The turn-off skew at ss_cold, vpos 0.5 rose from
19.41 to 19.59 ps (limit 20). The narrow-pulse gain at ff_hot, vpos 0.5 fell from 90.58
to 90.41 uA (limit 90). Every row still holds. A search on the figures themselves,
rather than on delays, was not run.

Results at sel = 0
~~~~~~~~~~~~~~~~~~

``signoff sim signoff/opatrak.toml BENCH --corner CORNER --at vpos=0,0.5,1 -j 3``, on the
extracted core. Before is commit 893e13a, in a copy of the tree. After is commit ef83f0b
(the driver of 51a545d). Figures at vpos 0 / 0.5 / 1:

=========================  =======  ========================  ========================
figure                     corner   893e13a                   ef83f0b
=========================  =======  ========================  ========================
narrow.qnet_fc             tt       0.76 / 0.61 / 0.05        1.47 / 1.36 / 0.81
                           ss_cold  0.79 / 0.73 / 0.57        1.36 / 1.32 / 1.15
                           ff_hot   7.40 / 5.64 / 2.46        7.95 / 6.24 / 2.96
narrow.skew_ps             tt       1.32 / 5.81 / 3.72        0.88 / 5.16 / 2.97
                           ss_cold  16.21 / 19.41 / 16.92     16.72 / 19.59 / 17.05
                           ff_hot   12.15 / 1.34 / 0.20       12.19 / 1.39 / 0.72
narrow_function.gain_ua    tt       100.23 / 100.21 / 100.13  100.02 / 100.00 / 99.91
                           ss_cold  109.01 / 109.72 / 108.59  109.14 / 109.78 / 108.63
                           ff_hot   93.54 / 90.58 / 91.59     93.33 / 90.41 / 91.45
charge.qnet_fc             tt       0.51 / 0.50 / 0.66        0.27 / 0.30 / 0.13
                           ss_cold  0.10 / 0.13 / 0.20        0.45 / 0.43 / 0.36
                           ff_hot   4.28 / 3.90 / 2.71        4.85 / 4.47 / 3.21
function.gain_ua           tt       98.95 / 99.70 / 98.29     98.94 / 99.69 / 98.27
                           ss_cold  99.36 / 100.31 / 98.78    99.38 / 100.32 / 98.85
                           ff_hot   96.13 / 98.27 / 94.44     96.12 / 98.25 / 94.37
=========================  =======  ========================  ========================

Results at sel = 1 and across a change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same runs of commit ef83f0b, at vpos 0 / 0.5 / 1. The dc bench ran without ``--at``,
since it has no vpos. The sel_change figures are signed except qerr_fc:

=============================  ========================  ========================  ========================
figure                         tt                        ss_cold                   ff_hot
=============================  ========================  ========================  ========================
function_half (uA)             49.42 / 50.00 / 49.70     50.08 / 50.34 / 49.86     48.93 / 49.26 / 48.43
narrow_net_charge_half (fC)    3.03 / 2.95 / 2.62        1.98 / 1.96 / 1.87        6.52 / 5.28 / 3.47
updn_mismatch_half (%)         0.0014                    0.0002                    0.0157
sel_change.qerr_fc             1.44 / 2.34 / 2.30        3.78 / 4.35 / 4.22        4.73 / 5.11 / 3.89
sel_change.qerr_rise_fc        1.44 / 2.34 / 1.62        3.78 / 4.35 / 4.22        4.73 / 5.11 / 3.89
sel_change.qerr_fall_fc        -0.15 / 1.10 / 2.30       -2.49 / -3.16 / -2.66     -2.23 / 3.74 / 3.47
sel_change.out_step_rise_mv    -0.58 / -0.34 / -0.55     0.95 / 1.14 / 1.11        -0.24 / -0.30 / -0.17
sel_change.out_step_fall_mv    0.35 / 0.82 / 1.18        -0.42 / -0.57 / -0.27     -1.26 / 0.10 / -0.55
sel_change.out_peak_rise_mv    6.04 / 7.59 / 7.02        10.65 / 11.35 / 10.64     -14.16 / -4.55 / 11.31
sel_change.out_peak_fall_mv    -9.67 / 9.18 / 9.28       11.24 / 11.77 / 11.47     -18.75 / -6.19 / 8.68
=============================  ========================  ========================  ========================

The peak excursions are mostly the cycle's own ripple. The steady cycle before each change
gives the comparison: 0.14 to 0.45 fC with SEL low and 1.4 to 5.5 fC with it high. The
sel_change deck was also run at reltol 1e-5 and 1e-7 (tt, vpos 0.5) and read 2.317, 2.336
and 2.340 fC against 1e-6. The turn-off skew with SEL high has no row. It reads up to
23.56 ps (ss_cold, vpos 0.5), because one group's lines then switch alone.

Checks
~~~~~~

- ``tclsh tests/run.tcl``: 44 passed, 0 failed. The new cases cover both orders of the
  changes, unequal charges and peaks against steps, a SEL that changes once, a run that
  stops before the second change's cycle ends, a missing table and a table with a NaN.
- Every patch in tests/faults and benches/probes applies (``patch -p1 --dry-run``).
- swapped_dn_switches, patched into a copy: ``signoff sim signoff/opatrak.toml function
  --corner tt`` reads function.gain_ua 7.68 / -0.78 / 0.57 uA, outside 90 to 110.

The sel=1 figures were read with each parameter in its own ``--at`` (``--at vpos=0.5 --at
sel=1``), since a comma gives a second value of the same parameter. The failed ss_cold
operating points above gave figures with no note from the tools, as ngspice falls back to
a transient start. The logs of the final runs of ef83f0b were searched for "stepping
failed": it appears only in the dc sweeps, where true gmin stepping then completes (as in
the entry on dc sweeps).

Model fault
-----------

The planned model fault, the buffer's output sink at a tenth of its width, is not caught
on the quiet-steering core: the model bench read 0.74 fC (tt, vpos 0.5), 1.98 and
1.88 fC (ff_hot, vpos 0 and 1) and 4.20 fC (ss_cold, vpos 1) with it, as without it.
IDLE then sags in the intervals where DN conducts alone, but the idle cascodes keep the
units' joined drains where they were, so neither the transistors nor the model move.
Two wiring slips in the filter cell were tried instead (model bench at tt, vpos 0.5 and
ff_hot, vpos 0, on a copy):

- one of the six C_UP devices with its source, drain and body on IDLE instead of VDD:
  8.31 and 8.45 fC;
- C_IDLE's bottom plate on UPG instead of VSS: 23.51 and 14.98 fC.

The second is the fault (tests/faults/cidle_on_upg.patch). UPG follows IDLE, which steps
while one side conducts alone. In the trains both sides switch in the same cycle and the
transistors' charge per cycle moved by less than 2 fC, but the model's one-side pulses
see IDLE step for the whole pulse, so the model's UP charge grows with the pulse width.

In the first make check with the fault (commit 6d4debc) eight of its nine model runs read
14.9 to 38.7 fC, but the run at ss_cold, vpos 0 stopped in the characterisation: near
the rail the faulted UP current never reached half its fixed-gate level, which the knee
slots checked, so the row had no value there and the fault did not count as caught. The
knee slots now check only the pin's pulse, since the knee charge needs no current edge.

Function bench in trains
------------------------

The first function bench alternated +1 ns and -1 ns cycles every 10 ns and counted OUT's
own charge as lost, since no window ended with the filter settled. The bench now runs a
train of four 100 MHz cycles of one sign, then 40 ns without pulses, then the other sign,
and takes the charge per cycle over a train and its tail. Two more things were needed:

- Four cycles of one sign move the filter by about 36 mV, and the charge that the pump's
  own capacitance keeps at the new voltage is not on the filter. An ideal pump with
  200 fF on its node read 98.2 uA, 1.8 % low. The bench now switches the filter
  capacitor back to the set point from 40 ns to 70 ns of each 80 ns window, and the same
  case reads 99.99 uA (known-answer case function_output_capacitance). The old 10 ns
  form on that network reads 91.85 uA (case function_alternating_output_capacitance).
- The first pair of trains, taken from the operating point, read up to 1.4 uA off the
  pairs after it, which agree within 0.02 uA. It is run and not measured.

On the first core (commit 54f355d, with the bench of commit 57ba918 copied in) the two
forms read, in uA at vpos 0 / 0.5 / 1:

=======  =========================  =========================
corner   10 ns alternating cycles   trains
=======  =========================  =========================
tt       92.27 / 92.87 / 90.62      92.03 / 93.30 / 89.70
ff_hot   88.39 / 91.32 / 87.30      85.21 / 90.66 / 84.28
=======  =========================  =========================

The trains read lower at the ends of the range, where four cycles of one sign push OUT
further past the set point.

The first core's sizes in the new form
--------------------------------------

Each side became two groups of two units with joined drains, each group steering through
a triode switch pair to two cascodes, one on OUT and one on IDLE, with the first core's
sizes (commit 8930098). The function bench read 96.76 / 97.04 / 95.64 uA at tt and
93.86 / 97.23 / 94.12 uA at ff_hot (vpos 0 / 0.5 / 1). The charge by path (paths probe on
that commit, tt, vpos 0.5) showed where the rest went:

- While a path is off, its cascode runs on until its source has sagged to about cut-off:
  1.28 V against 1.563 V when on, for the UP OUT path.
- At turn-on the joined drain shares charge with that source and dips 38 mV (1.605 V to
  1.567 V), and recovers through the cascode over about a nanosecond. UP's current into
  OUT was 29.8 uA 0.2 ns after turn-on and 44.7 uA after 0.8 ns.
- A 1 ns pulse therefore ends before the recovery does and a 2 ns pulse does not, so
  the charge per extra nanosecond falls short: UP's group A delivered 47.5 uA of its
  units' 49.6 uA, DN's 49.4 uA.
- At ff_hot, vpos 1, UP's group A delivered 44.1 uA. 3.3 uA of the shortfall is the units'
  own current, which falls as OUT lifts the joined drain through cascodes near their
  knee.

Bootstrap capacitors on the cascode sources
-------------------------------------------

The sag cannot be avoided by a current into the source, since any current there flows
through the cascode into OUT. Instead a capacitor from each path's cascode source to the
other path's switch gate pushes the source below cut-off as its switch opens, and returns
the same charge as it closes. The source node is isolated in between, so it comes back
to the voltage it left, and the joined drain does not dip. On the tree at tt, vpos 0.5,
group A delivers 49.88 uA (UP) and 50.16 uA (DN) into OUT per extra nanosecond of pulse,
of units that carry 50.4 uA (paths probe), and 0.4 ns after the pin's edge UP's OUT path carries
within 0.1 uA of its units' current (settling probe). The sizes are given in drawn
squares and in fF at typical capacitance (2 fF per um^2).

- MOS capacitors were tried first. A channel moves only about a volt of the gate's swing,
  and its gate capacitance is paid on the driver's lines whether or not it reaches the
  source, so eight of them cost about 0.2 mW at 100 MHz. MIM capacitors move the whole
  swing and cost a few microwatts.
- A keep-alive current into each OUT-path source (probe keep_alive: 2 uA from ideal
  sources, with the capacitors removed) bounds the sag but leaves the recovery slow.
  narrow_gain read 83.3 to 83.5 uA at tt and 78.3 to 78.6 uA at ff_hot, against 77.5 to
  78.3 and 72.7 to 75.1 uA with neither (probe no_bootstrap) and 100.9 to 101.0 and
  91.6 to 94.6 uA with the capacitors (the tree).
- With 27 fF (UP) and 18 fF (DN) the kick pushed the UP source below OUT at the top of
  the range, where the cascode then conducted backwards from OUT while off. The function
  bench read 93.67 uA at tt, vpos 1, against 99.00 uA for the tree (probe
  large_bootstrap).
- On the 1 ns function bench the capacitors are worth 0.7 to 1.5 uA at ff_hot (probe
  no_bootstrap: 95.01 / 97.31 / 94.56 uA against 96.46 / 98.64 / 95.33 uA for the tree,
  vpos 0 / 0.5 / 1).
- Their size sets the narrow-pulse gain at the slow and the fast corner; the entry
  "Narrow-pulse gain over the corners" gives the choice of 12 fF (UP) and 13 fF (DN).

Cascode lines of the core's own
-------------------------------

The first core's VCN and VCP set its cascodes for the old order, unit and cascode below
the switches. The core's cascodes now take their gates from two lines of their own, each
a diode of the cascodes' type and length at 20 uA: VCU (lvt PMOS 2.5/0.8) and VCD (NMOS
0.9/0.8). Each line sets the cascodes' sources, and with them the units' joined drain,
about 0.22 V from its rail, which splits the stack between units and cascodes at the range
ends. The cascodes are 0.8 um long, so that the joined drain follows OUT less when the
cascode is near its knee: at 0.4 um (probe short_up_cascodes) the function bench read
93.40 uA at ff_hot, vpos 1, against 95.33 uA (the tree). The UP cascodes stay lvt,
since a standard PMOS cascode would need a gate line below 0.3 V at ss_cold. The DN line
made as VCN is, a 4/5 diode (probe dn_line_as_vcn), reads up to 1.3 uA higher on the
function bench at ff_hot (96.38 / 99.93 / 96.50 uA against 96.46 / 98.64 / 95.33 uA) and
within 0.2 uA at tt, but its turn-off skew reads 21.15 ps at ff_hot, vpos 0, over the
20 ps row, against 12.28 ps for the tree (narrow bench). VCD stays.

- With VCU's diode at 4/0.8 the UP units sat too close to their knee at ss_cold. The
  replica loop then needed more gate than the clamp allows: REP sat 17 mV to 27 mV below
  OUT and the crossover fell to 1.17 to 1.34 MHz, missing replica_crossover (probe
  up_line_diode_4, loop at ss_cold). At 2.5/0.8 it reads 2.90 to 3.12 MHz there (the
  tree).
- Unfiltered, the lines raised the noise to 7.43 pA/rtHz at tt (probe
  unfiltered_cascode_lines). The units sit near their knee, so noise on a cascode gate
  reaches OUT through the units' low output resistance. Each line now has 100 kohm and
  20 pF, like VBN, and the noise reads 6.93 pA/rtHz (the tree, tt).

Switch driver for narrow pulses
-------------------------------

The first circuit's driver (three inverter stages a side, the same small pair at the end)
left 340 ps to 400 ps from pin to output current and slow edges on the switch gates,
which now also carry the bootstrap capacitors. Pulses of 200 ps lost most of their
charge: narrow_gain read 148 to 149 uA at tt and 139 to 141 uA at ss_cold, and at ss_cold
UP's current never reached half its level in a 300 ps pulse (commit 3a5e5cf, narrow and
narrow_function).

The driver now has two branches a side from the pin, each three stages: an always-on
transmission gate and two inverters for one phase, three inverters for the other, and
one output pair for each gate line of each group. The gate stands in for an inverter's
delay, so that the two phases cross together. The output pairs are ratioed so that the
edge that closes a switch is the fast one (about 46 ps against 82 ps at tt), and each
group's new path closes 10 to 30 ps before its old one opens. The first sizes (commit
5fd613c) were searched by simulation at ngspice's default tolerance, at which the
narrow-pulse figures had not converged (entry "Bench tolerance"). The sizes were searched
again at tt, ss_cold and ff_hot for the least skew and net charge, matching the two
phases in mean delay (rise and fall) rather than edge by edge, since a pair whose mean
delays part moves that side's charge per pulse by 0.35 to 0.45 fC a picosecond.
The pin-to-current delays are tabled in the datasheet from the run that the results
name; on commit 95d5c54 (make check, charge bench, 1 ns pulses, vpos 0.5, extracted core)
they read, in ps:

=======  =====  ======  =====  ======  ==============
corner   UP on  UP off  DN on  DN off  turn-off skew
=======  =====  ======  =====  ======  ==============
tt       218    174     215    173     -5.4 ps
ss_cold  289    230     277    243     -18.7 ps
ff_hot   204    143     195    134     +1.2 ps
=======  =====  ======  =====  ======  ==============

The delays run from each pin's 50 % crossing to its side's current at half its level;
the skew is UP's current crossing less DN's, in time. With this driver the pump takes
1.03 mW at tt (power row, limit 1.1 mW), against 0.94 mW with the first driver. The
skew's spread over the corners is the driver's narrowest margin: on 300 ps pulses it
reads 19.41 ps at ss_cold, vpos 0.5, against the 20 ps row. A DNP output NMOS of 2.4 um
in place of 1.8 um opens the DN output path sooner and takes the skew at ss_cold from
12.41 ps to 11.40 ps, but the net charge of 300 ps pulses at ff_hot, vpos 0, rises from
6.55 fC to 8.69 fC (probe dn_turnoff_nmos, narrow bench); it was not adopted.

Bench tolerance
---------------

At ngspice's default reltol (1e-3) the narrow-pulse figures had not converged, and at
1e-4 not yet either (table). The charge and function benches, from which the narrow
benches are made, now run at reltol 1e-6. The probes
default_tolerance, reltol_1e_4, reltol_1e_5 and reltol_1e_7 change only that option
(ss_cold, schematic core, vpos 0 / 0.5 / 1):

========  =========================  ======================
reltol    narrow_gain, uA            turnoff_skew, ps
========  =========================  ======================
1e-3      99.14 / 98.83 / 97.47      7.50 / 10.42 / 8.03
1e-4      104.76 / 105.34 / 104.12   6.79 / 12.63 / 10.29
1e-5      107.23 / 107.67 / 106.44   6.84 / 12.67 / 10.60
1e-6      107.69 / 108.17 / 106.95   6.62 / 12.41 / 10.38
1e-7      107.78 / 108.28 / 107.06   6.57 / 12.37 / 10.32
========  =========================  ======================

At 1e-6 the gain lies within 0.11 uA and the skew within 0.05 ps of 1e-7. On the
extracted core the step from 1e-4 to 1e-6 was larger: with commit 6d3d677's circuit
narrow_gain read 109.22 uA at ss_cold, vpos 0.5, in that commit's make check (1e-4) and
111.07 uA with the benches at 1e-6 (signoff sim narrow_function, the benches of commit
95d5c54 on that circuit), over the 110 uA row, and turnoff_skew 19.68 ps against
20.52 ps. Every figure in these notes for the quiet-steering core is at 1e-6 unless it
names another commit. make check took 6 min 48 s of wall time at 1e-6 (commit 95d5c54),
against 4 min 26 s at the default (commit fb0ccde).

Narrow-pulse gain over the corners
----------------------------------

With the benches converged, narrow_gain spans 91.56 uA (ff_hot, vpos 0.5) to 108.17 uA
(ss_cold, vpos 0.5) on the tree, and 90.58 uA to 109.72 uA extracted (make check of
commit 95d5c54): it sits at both ends of its 90 uA to 110 uA row at once. The settling
probe (charge bench, 1 ns pulses, vpos 0.5) shows why. After turn-on the OUT-path
cascode's source lands off its final voltage and settles through the cascode, whose
source capacitance is mostly its own gate capacitance, in a few hundred picoseconds; the
difference between the path's current and its units' goes to OUT meanwhile. Group A's
excess current and source offset, at 0.4 / 0.6 / 0.8 ns after the pin's edge:

=======  ==========================  ============================
corner   UP excess, uA (source, mV)  DN excess, uA (source, mV)
=======  ==========================  ============================
tt       -0.09 / -0.06 / -0.02       3.11 / 1.58 / 0.80
         (-0.16 / -0.07 / -0.02)     (-1.93 / -0.77 / -0.18)
ss_cold  9.28 / 3.27 / 1.49          9.79 / 4.47 / 2.16
         (6.33 / 1.90 / 0.40)        (-5.07 / -1.90 / -0.43)
ff_hot   -15.36 / -9.68 / -5.97      -7.88 / -4.56 / -2.61
         (-15.60 / -7.00 / -1.77)    (5.43 / 2.31 / 0.56)
=======  ==========================  ============================

(The source offsets are taken from each source's value 0.9 ns into the pulse; an UP
source above it, or a DN source below it, drives more current.) At ss_cold both sources
land past their final value and give up charge; at ff_hot they land short of it and take
charge. A 300 ps pulse ends inside that settling, so the 100 ps more of a 400 ps pulse
carries more than the units' current at ss_cold and less at ff_hot. The tail is set by
the landing. The bootstrap capacitors set it, together with, at ff_hot, whatever the off
source drifts in the 9.7 ns between pulses (not probed), and the capacitors move the fast
corner more than the slow one. Attempts (narrow_function, schematic, the least and the
greatest over vpos 0, 0.5 and 1):

==================================  =================  ===============
circuit                             ss_cold, uA        ff_hot, uA
==================================  =================  ===============
the tree (UP 12 fF, DN 13 fF)       106.95 to 108.17   91.56 to 94.57
DN 8 fF (probe dn_bootstrap_8)      103.04 to 104.18   87.61 to 90.02
DN 15 fF (probe dn_bootstrap_15)    107.32 to 108.56   92.59 to 95.67
DN 18 fF (probe dn_bootstrap_18)    107.72 to 108.97   94.23 to 97.16
UP 13 fF (probe up_bootstrap_13)    107.11 to 108.44   92.46 to 95.47
cascodes at L 0.5 (short_cascodes)  106.33 to 107.43   97.70 to 99.98
DN line as VCN (dn_line_as_vcn)     106.16 to 107.34   93.77 to 97.58
DNP NMOS 2.4 um (dn_turnoff_nmos)   106.59 to 107.84   not run
==================================  =================  ===============

- Extraction adds about 1.5 uA at ss_cold and takes about 1 uA at ff_hot. With DN at
  15 fF and UP at 13 fF (commit 6d3d677's circuit, the benches at 1e-6) the extracted
  core read 111.07 uA at ss_cold, and its turn-off skew 20.52 ps there.
- UP at 12 fF, against 13 fF, took the skew at ss_cold from 13.85 ps to 12.41 ps on the
  schematic; DN at 13 fF, against 15 fF, took 0.4 uA off the slow corner there and still
  leaves the fast corner above 90 uA once extracted. That pair is the core's. Extracted
  it reads 90.58 uA to 109.72 uA, turnoff_skew at most 19.41 ps and narrow_net_charge at
  most 7.40 fC (make check of commit 95d5c54): met at tt, ss_cold and ff_hot, with
  0.6 uA, 0.3 uA and 0.6 ps to spare.
- Cascodes at L 0.5 with the same W/L and lines of the same density (probe
  short_cascodes) settle faster and narrow the spread from 16.6 uA to 9.7 uA, but the
  headroom row reads 0.891 % at ff_hot against 0.760 % for the tree (dc bench), and the
  function row 94.81 uA against 95.33 uA at ff_hot, vpos 1. They need the cascode rows of
  the layout redrawn and the capacitors sized again; they are the route for the next
  revision, not taken in this one.
- A DN line made the way VCN is centres the gain better, but misses turnoff_skew at ff_hot
  (entry "Cascode lines of the core's own"), and the larger DNP NMOS raises the net
  charge at ff_hot (entry "Switch driver for narrow pulses").

Mismatch from 50 samples
------------------------

The mismatch row's sigma from CI's 50 fixed-seed samples read 0.507 % (commit fb0ccde),
0.598 % (commit 6d3d677) and 0.764 % (commit 95d5c54), against an aim of 0.73 % set for
the quiet-steering core and the limit of 1.5 %. Between those commits the dc path did
not change; the driver and the bootstrap capacitors did, and with the capacitors the
drawn core and its extracted netlist. A sigma from 50 samples has a standard error of
about 10 %. The ratio bench on commit 95d5c54 at 300 samples (``signoff sim
signoff/opatrak.toml ratio --corner tt --samples 300``) reads 0.661 %, with samples from
-1.88 % to 1.67 %. On the schematic core the same 50 samples read 0.727 % on both
commit 6d3d677 and commit 95d5c54 (``signoff sim signoff/opatrak.toml ratio --corner tt
--schematic``), so the change follows the extracted netlist, on whose devices the fixed
seed's draws fall differently once the layout changes; how they fall was not examined.
CI's figure at 50 samples stays the row's figure, and its 0.764 % misses that aim.

Charge gain at the top of the range
-----------------------------------

The function row is met at every corner and position. Its lowest point is ff_hot with OUT
at VDD - 0.5 V: 95.33 uA on the schematic (the tree), just over the 95 uA that the plan
aims for there so that extraction has room, and 94.44 uA on the extracted core (make
check of commit 95d5c54). There a +1 ns train takes OUT to about VDD - 0.37 V, the UP
cascodes sit near their knee and the joined drain follows OUT. The charge by path (paths
probe, ff_hot, vpos 1) gives UP's group A 45.70 uA per extra nanosecond, of units that
carry 49.85 uA: 1.33 uA is the units' own current, which falls as the joined drain
rises, and 2.8 uA is charge that the joined drain and the cascode's source take from OUT
and give to IDLE at turn-off. DN's group A gives 49.52 uA there. The mirror case, DN at
ff_hot with OUT at 0.5 V, gives DN's group A 47.25 uA, UP's 49.09 uA and the row
96.46 uA (vpos 0). Three attempts on this point, none adopted:

- UP cascodes a third wider, for less V_SD at 50 uA (probe wide_up_cascodes): 95.24 uA,
  no change.
- VCU's diode at 4/0.8, which gives the cascodes more of the stack (probe
  up_line_diode_4): the replica loop fails replica_crossover at ss_cold, as above.
- Larger bootstrap capacitors (probe large_bootstrap): the cascode conducts backwards
  while off, and tt at vpos 1 drops to 93.67 uA, as above.

The row's limit of 90 uA is met with 4.4 uA to spare on the extracted core.

Crossings of the ranges, current circuit
----------------------------------------

``make corners`` on the circuit of commit f410308 (extracted core, benches at reltol
1e-6, 40 bench runs) ran the dc, charge, loop, buffer, startup, function, narrow and
narrow_function benches at the five crossings that CI does not run. Every row of the dc,
loop, buffer, startup and function benches was met at every crossing. The figures of
the rows that the switching sets:

==============  ========  =================  =========  ========  =========
crossing        function  narrow_gain        narrow     turnoff   power
                least uA  uA                 charge fC  skew ps   mW
==============  ========  =================  =========  ========  =========
ff_hot_1v62     94.67     89.38 to 91.88     6.06       16.76     0.912
ss_hot          95.17     97.91 to 101.61    7.16       47.04     0.906
ss_cold_1v98    99.49     105.27 to 105.74   1.22       19.01     1.163
ss_cold_rc_low  99.75     102.56 to 102.77   1.59       11.14     0.894
ff_hot_rc_high  95.22     97.34 to 99.92     9.36       23.50     1.204
==============  ========  =================  =========  ========  =========

Misses, every one of them in the narrow-pulse and skew rows or in power at 1.98 V:

- ff_hot_1v62: narrow_gain 89.38 uA (vpos 0.5), narrow_gain_up 86.93 uA (vpos 0),
  narrow_gain_dn 89.55 uA (vpos 1). The fixed kick is 18 % smaller at 1.62 V.
- ss_hot: turnoff_skew 47.04 ps and, with SEL high, 38.92 ps, both at vpos 0.
- ss_cold_1v98: turnoff_skew_half 51.07 ps at vpos 0; power 1.163 mW.
- ff_hot_rc_high: turnoff_skew 23.50 ps at vpos 0; power 1.204 mW. The specification
  sets the power row at the typical corner only, where it reads 1.027 mW.
- Stretch rows (gating nothing) miss at four crossings: net charge up to 9.36 fC, skew
  up to 47.04 ps.

The narrowest of the other margins: headroom 0.965 % at ss_hot (at most 1),
replica_crossover 2.15 MHz at ss_hot, vpos 1 (at least 2), pm_replica 64.47 deg at
ff_hot_1v62, pm_buffer 70.93 deg at ss_cold_rc_low, startup_bias 33.0 us at
ff_hot_rc_high, net_charge 5.87 fC at ff_hot_rc_high. With XRL at 31 kohm the same run
(commit bad4055) had missed startup_replica at ss_cold_rc_low (entry "Replica
amplifier's window at 1.62 V and -40 C"); at 47 kohm it reads 9.16 to 9.38 us there.

Crossings of the ranges, quiet-steering core
--------------------------------------------

``make corners`` on the circuit of commit 95d5c54 (extracted core, benches at reltol
1e-6; 22 min of wall time) ran the dc, charge, loop, buffer, startup, function, narrow and
narrow_function benches at the five crossings that CI does not run. Every row of the dc,
loop, buffer, startup and function benches was met at every crossing. The figures of the
rows that the driver and the narrow pulses set, and the misses:

==============  ========  =================  =========  ========  =========
crossing        function  narrow_gain        narrow     turnoff   power
                least uA  uA                 charge fC  skew ps   mW
==============  ========  =================  =========  ========  =========
ff_hot_1v62     94.14     89.62 to 92.06     5.10       14.29     0.912
ss_hot          94.98     98.50 to 102.08    5.88       44.08     0.906
ss_cold_1v98    98.48     105.54 to 106.74   0.86       19.33     1.162
ss_cold_rc_low  99.62     102.86 to 103.18   0.84       11.37     0.894
ff_hot_rc_high  94.71     97.60 to 100.05    8.25       21.09     1.202
==============  ========  =================  =========  ========  =========

- narrow_gain misses at ff_hot_1v62 (89.62 uA at vpos 0.5), 0.96 uA under ff_hot at
  1.98 V: the fast corner's low end (entry "Narrow-pulse gain over the corners"), with a
  gate swing, and so a bootstrap kick, 18 % smaller; that cause was not probed further.
- turnoff_skew misses at ss_hot, vpos 0 (44.08 ps; 5.84 ps at vpos 0.5 and below at
  vpos 1) and at ff_hot_rc_high, vpos 0 (21.09 ps). Both are at OUT = 0.5 V; which
  side's turn-off moves there was not probed.
- power reads over 1.1 mW at ss_cold_1v98 and ff_hot_rc_high, both at 1.98 V. The
  specification sets the power row at the typical corner only, where it reads 1.03 mW.
- The narrowest of the other margins: headroom 0.965 % at ss_hot (at most 1),
  replica_crossover 2.16 MHz at ss_hot, vpos 1 (at least 2), pm_replica 63.96 deg at
  ff_hot_1v62, startup_bias 33.0 us at ff_hot_rc_high, net_charge 4.98 fC at
  ff_hot_rc_high.

Core layout
-----------

The core is drawn by layout/opatrak_core.tcl from the kit's device generators: each side
a row of units in the order D A B R B A D, the switches, bootstrap capacitors and cascodes
of the two groups and the replica beside it, guard rings, and every port labelled on
metal. Three things were changed on the way to a clean DRC and LVS and small wiring
capacitance (signoff run signoff/opatrak_core.toml --only drc,lvs,pex):

- The UP units are four fingers of 22.5/3, since taller fingers broke the latch-up rule
  LU.3 (tap distance).
- Group switches and cascodes are drawn as fingers of the replica's width, and the
  schematic repeats them so. With the DN switch as one 1.5 um finger against the
  replica's 0.75 um (layout of commit c4189fd), the dc bench on the extracted core read
  0.78 % of mismatch at ss_cold; as fingers of the replica's width (commit 98bdfb1) it
  read 0.30 %. Both were run on the previous core's sizes.
- Unit and cascode contacts carry first metal only where they are wired, which took the
  joined drain jua from 32.8 fF to 22.6 fF of wiring and OUTU from 13.0 fF to 8.0 fF
  (``signoff extract`` on the layouts of commits c1d476d and 9838be0).

The schematic's junction areas and perimeters are those of the drawn fingers.

Mirrored switch and cascode rows (drawn, not landed)
----------------------------------------------------

The core's switch and cascode rows run A.O A.I R B.O B.I, so the two groups see different
surroundings, and the extraction couples DNP_B to jdb with 0.548 fF against DNP_A to jda
with 0.323 fF (design review, finding 31). We drew the rows mirrored about the replica
(A.I A.O R B.O B.I), with a tied-off dummy finger of each row's device at both ends,
which LVS drops like the unit dummies. DRC, LVS and the core's row passed, and the REP
to OUT fault was still caught (``signoff run signoff/opatrak_core.toml`` on the layouts
of commits 0613add and 639596e). Extracted wiring capacitance in fF:

=====================================  =================  =================
pair                                   as drawn, A / B    mirrored, A / B
=====================================  =================  =================
UPN to own joined drain                0.477 / 0.722      0.480 / 0.477
UPN to the other group's drain         0.007 / 0.318      0.001 / 0.004
UPI to own joined drain                0.583 / 0.482      0.580 / 0.727
UPI to the other group's drain         0.456 / 0.001      0.462 / 0.315
DNP to own joined drain                0.323 / 0.548      0.325 / 0.322
DNP to the other group's drain         0.007 / 0.185      0.000 / 0.004
DNI to own joined drain                0.443 / 0.329      0.441 / 0.555
DNI to the other group's drain         0.233 / 0.001      0.241 / 0.183
=====================================  =================  =================

The out-path lanes became equal; the idle-path lanes still differ, because the
joined-drain tracks are nested and the upper lane lies nearer group B's track on both
halves. OUTU fell from 15.98 fF to 15.12 fF and OUTD from 8.85 fF to 8.01 fF, and IDLE
rose from 24.71 fF to 26.33 fF.

The landed switching has about 20 uA of spread in its narrow-pulse gains over the
corners against a 20 uA row, and the mirrored rows moved it:

- Mirrored with no more than that, every narrow-pulse gain rose by about 1 uA. The CI
  run of commit fecbc82 (``.ci/run``, stopped after the first configuration) read DN's
  own gain at 111.30 uA at ss_cold, vpos 0.5, against its row's 110 uA, and the averaged
  narrow_gain at 109.86 uA. DN's bootstrap capacitor at 12 fF instead of 13 fF brought
  ss_cold down to 109.96 uA but DN at ff_hot, vpos 1 to 89.96 uA (narrow_function,
  extracted), so no size of it holds both.
- A rail line on second metal between the lanes and the tracks made the idle lanes
  equal too (0.264 / 0.265 fF for UPI, 0.179 / 0.180 fF for DNI), but added 0.7 fF to
  each UPI lane and 0.6 fF to each DNI lane, and the averaged narrow_gain fell to
  89.69 uA at ff_hot, vpos 0.5 (CI run of commit 2e7d616).

The rows are drawn as before until the switching no longer rests on a fixed kick, at
which point they are to be redrawn mirrored with the new devices. With the rows as drawn
the same bench reads narrow_gain 90.37 uA at ff_hot, vpos 0.5 and DN's gain 109.96 uA at
ss_cold, vpos 0.5 (commit 6313bb4 with the cascode bias of commit fecbc82).

Bias reference left floating
----------------------------

The first bias cell had IREF and the amplifiers' NMOS line VBNA as two ports of what was
meant to be one node. The reference current had no path, and the operating point came
out with every bias line at zero. IREF is now the reference node itself and is also the
amplifiers' NMOS line (1.25 uA per um of width at L = 5 um).

Filter bypass and C_BN wired wrongly
------------------------------------

The anti-parallel bypass devices first had the gate on the far side of the resistor,
and the C_BN MOS capacitors had their gate on VSS. Both were mended by reading the
netlist against the plan before any figure was taken.

Standard PMOS out of the amplifier's reach
------------------------------------------

sky130_fd_pr__pfet_01v8 at W 60 L 3 needs V_SG of 1.31 V for 25 uA at ss and -40 C
(device deck run by hand). With VDD at 1.62 V the UP gate would sit near 0.3 V, below
what a folded-cascode output can reach. Every PMOS in the signal path is now
pfet_01v8_lvt (V_SG 0.48 V to 0.86 V at the unit's density).

UP headroom at the top of the range
-----------------------------------

With UP units of 60/3 and cascodes of 30/1, the UP current fell 1 % at OUT = VDD - 0.51 V
at ff, 1.98 V, 125 C, inside the range (stack deck run by hand). Units of 90/3, cascodes
of the same W/L and a VCP diode at seven times the unit density moved that point to
VDD - 0.41 V there and VDD - 0.34 V at tt. That bias still left the cascodes in triode
in a pulse; the entry "Cascode bias at the top of the range" gives the bias that the
core has now.

Native bypass devices conduct at zero bias
------------------------------------------

The first filter bypasses were nfet_03v3_nvt, whose threshold is below zero at tt and at
125 C. They conducted with no voltage across them and cut the filter resistors to
11.5 kohm (R_BN) and 17 kohm (R_UP) at tt. The noise bench read 9.06 pA/rtHz at tt, with
2.2 pA and 2.7 pA from the bypass channels and 3.1 pA from the bias reference through the
spoiled VBN filter. The bypasses are now nfet_01v8_lvt, which conduct only above about
0.5 V, and the noise bench reads 7.3 pA/rtHz at tt. The remaining noise is mostly the DN
units (5.8 pA) and the UP units (3.6 pA). The plan's aim of 6 pA/rtHz is missed, and the
limit of 10 pA/rtHz is met.

Charge lost in a net pulse
--------------------------

The first function bench read a gain of 86 uA at tt (vpos = 0.5) against 100 uA. During
the 1 ns in which one source drives OUT alone, the 1 pF shunt lets OUT move about 70 mV
to 90 mV, and the cascode drain node (PX or NX) follows it while the switch is in triode.
When the source is steered back, that node's charge goes to IDLE, not to the loop filter.
Adding 100 fF to PX took 4.6 uA off the gain. Smaller cascodes of the same W/L (36/0.4 UP,
8/0.4 DN) and smaller switches brought the gain to 90.7 uA at tt.

A second loss lies in the measurement window. The bench integrates the load current over
10 ns cycles whose boundaries fall 6 ns after each pulse, before the 1 pF shunt has
relaxed into the 10 pF capacitor, so OUT differs by about 40 mV between the two ends of a
cycle (0.886 V at 40 ns, 0.926 V at 50 ns, tt, vpos = 0.5, deck of the function bench run
by hand with OUT, IDLE, PX and NX saved). The charge on OUT's own capacitance over that
step is not on the filter. 200 fF added to OUT's wire load took 7.9 uA off the gain.
In a loop this charge still sets OUT, but the row counts only what reaches the filter,
so the pump's output capacitance has to stay small.

At vpos = 1 the loss was larger, and at first its cause was not seen: in the same hand
run the current into the load in the first half of the UP-alone nanosecond was 88.6 uA,
against 98.9 uA at vpos = 0.5, while the dc bench read 100.5 uA at that output voltage.
The entry "Cascode bias at the top of the range" gives the cause and the fix.

With the driver and the cascode bias of commit bfd9668, the signoff run on it reads
92.87 uA at tt and vpos = 0.5, which meets function_typical. The function row is met at
7 of its 9 points and missed at ff_hot with vpos = 0 (88.38 uA) and vpos = 1 (87.29 uA).
The row stays on the pending list, with the three attempts below.

Attempt 1 on the function row: switches below the cascodes
----------------------------------------------------------

In a copy of the core the four units of each side shared one drain, the steering pair sat
between that drain and two cascode groups (one to OUT, one to IDLE), and the replica got
the same order. The cascodes then hold the switch nodes still while OUT moves. The
function bench at tt read 88.71, 90.01 and 80.90 uA at vpos 0, 0.5 and 1, against 91.98,
91.35 and 80.85 uA for the design of that time, and the net charge rose to 6.8 fC. The
charge no longer lost at PX and NX was lost again at OUT, which now carries the drains of
eight cascodes instead of two switches. The copy was not adopted. What remains to try is
a small OUT capacitance together with quiet switch nodes, for instance one narrow output
cascode per side with shared drain fingers.

Cascode bias at the top of the range (attempt 2 on the function row)
--------------------------------------------------------------------

With the VCP diode at 10/3 the UP cascodes had about 60 mV of V_SD at OUT = VDD - 0.5 V,
so they sat in triode. The unit drains then followed OUT during a net pulse and took
charge from it: the current into the load fell from 88 uA to 72 uA within the pulse at
vpos = 1 (function deck with the unit drains saved, through signoff sim).
The fix is a VCP diode of lower current density, so that VCP sits higher and the unit
gives up V_SD to its cascode, and UP cascodes of 18/0.4 instead of 36/0.4, which halves
their drain capacitance on PX. The operating point with UP and DN on and OUT at
VDD - 0.5 V gives these V_SD / V_dsat pairs for unit and cascode (op deck run by hand
through signoff sim):

=====  ==============  ==============  ==============  ==============
diode  tt unit, casc.  ff_hot          ss_cold         note
=====  ==============  ==============  ==============  ==============
20/3   .256/.179       .297/.228       .208/.141       cascode V_SD
       .184/.156       .150/.224       .209/.115       below V_dsat at ff
30/3   .209/.181       .247/.231       .167/.143       adopted
       .231/.151       .200/.209       .249/.112
45/3   .167/.186       .199/.237       .133/.147       unit in triode
       .273/.147       .248/.202       .284/.110       at ss_cold
=====  ==============  ==============  ==============  ==============

With the diode at 45/3 a whole signoff run failed three other rows at ss_cold: the
replica unit in triode cut the replica loop's crossover to 1.26 MHz (replica_crossover)
and startup_replica read the whole window, 61 us. With 24/3 and 30/3 every row but
function and model_agreement was met, and 30/3 gave the better function figures
(signoff runs of copies of the tree that differed only in that device). The function
row read, at vpos 0 / 0.5 / 1:

=======  ========================  ========================
corner   before (diode 10/3,       after (diode 30/3,
         cascodes 36/0.4)          cascodes 18/0.4)
=======  ========================  ========================
tt       91.98 / 91.35 / 80.85     92.27 / 92.87 / 90.62
ss_cold  93.36 / 94.41 / 87.96     93.50 / 95.20 / 92.92
ff_hot   87.72 / 89.60 / 74.14     88.38 / 91.32 / 87.29
=======  ========================  ========================

What is left at ff_hot is charge sharing. A copy of the core with zero-volt sources in
series with each switch (function deck through signoff sim, ff_hot) splits the charge of
a cycle by path. At vpos = 1 the DN switch to OUT carries 100.2 fC in 1 ns and 200.2 fC
in 2 ns, as it should, while the UP switch carries 113.0 fC in 1 ns and 193.3 fC in 2 ns:
PX holds IDLE's voltage while it is steered away, OUT has moved by up to 80 mV from IDLE
when the switch turns on or off, and PX's charge over that step goes to the wrong node,
in the direction that shrinks the gain. PX carries about 120 fF to 160 fF, counting the
unit drains behind a cascode that has little more than its V_dsat. At vpos = 0 the DN
side does the same (85.9 fC per extra nanosecond against 96.5 fC for UP).

Attempt 3 on the function row: wider sources, narrower cascodes
---------------------------------------------------------------

Copies of the tree tried lower V_dsat at the sources and less capacitance at PX (function
bench at ff_hot vpos 0 and 1 and at tt and ss_cold at every position, noise at tt, loop
at ff_hot vpos = 1, through signoff sim):

- UP switches of 6 or 4 um, DN switches of 2 um: within 1.6 uA of the committed figures,
  better at one end and worse at the other.
- DN units at 40/5 with the reference and its mirrors widened to match, and the VCN diode
  at 6/5: ff_hot vpos = 0 rises to 90.4 uA, but the replica crossover falls to 1.0 MHz
  at ff_hot vpos = 1 and the noise rises to 8.4 pA/rtHz at tt.
- UP units at 180/3 (with the replica unit and the clamp centre's diode): ff_hot
  vpos = 1 rises by about 1 uA, the replica's gate load on UPR cuts the crossover to
  1.0 MHz and startup_replica reads 61 us at ff_hot. (Without the clamp centre's diode
  widened to match, the replica loop latched at ff_hot and the function bench read a
  gain of 97.8 uA from a UP current 10 % too high; the dc bench showed it at once.)
- UP cascodes of 12/0.4 or 9/0.4: ff_hot vpos = 1 reads 87.8 uA, but a whole signoff run
  of the 12/0.4 copy missed replica_crossover (1.33 MHz) and startup_replica (61 us) at
  ss_cold, vpos = 1, where the replica's cascode leaves its unit too little V_SD.

None was adopted. Holding PX and NX at OUT's voltage while the switch is open, and not at
IDLE's, is the remaining lever: it needs IDLE to follow OUT within a nanosecond, which is
far beyond the buffer's bandwidth, or a second pair of steering devices per side. The
row stays pending with its best figures, from the design as committed.

Switch driver sizes
-------------------

The driver has the same three stages on both sides, so UP and DN see the same delay from
their pins, and its second stage pairs an inverter with an always-on transmission gate so
that the true and complement phases cross near mid-supply. With the output stage at
1.95/3.9 on the UP side and 0.65/1.3 on the DN side, scaled to the switch gates, the charge
bench read 2.5, 3.3 and 4.7 fC at tt. Wider UP stages made it worse (2.6/5.2 gave 4.2 fC
at vpos = 0.5), and narrower ones better. The smallest ratioed pair on both sides gave
0.46, 1.53 and 3.69 fC at tt, 1.39 fC at most at ss_cold and 6.5 fC at most at ff_hot
(charge bench through signoff sim at each corner), and it was adopted. With the final
core, the driver's edges saved from the function stimulus (a copy of the tree through
signoff sim) show each pair of phases crossing mid-supply within 37 ps of each other at
tt, ss_cold and ff_hot, and the UP edges 0 to 45 ps after the DN ones.

UPR clamp by a resistor loads the loop
--------------------------------------

A resistor from UPR to VDIO, the first form of the clamp, set the amplifier's gain near
one and left REP about 5 mV off OUT (replica amplifier deck run by hand at tt). The
clamp is now a pair of catch devices, each in series with one output branch of the folded
cascode, which draw nothing until UPR reaches the edge of its window. The window is
+78 mV and -54 mV about VDIO at tt. At some corners the UP current at the window's edge
reaches 1.69 times its nominal value, against the plan's aim of about 1.5 times. No row
of the specification bounds it, and start-up stays within its rows at every corner.

Trapezoidal ringing in the transients
-------------------------------------

With ngspice's default trapezoidal rule the UPG node rang from one time point to the next,
and the startup bench's UP sense current alternated by almost 1 %. At ss_cold with
vpos = 0.5 the last samples fell outside the 1 % band and startup_bias read the whole
window, 61 us. The charge and function benches showed the same ringing on OUT's current.
Those benches now use Gear integration. startup_bias then reads 22.7 us there.

DC sweeps need gmin stepping at every point
-------------------------------------------

Every point of a DC sweep of the whole pump needed gmin stepping, even in steps of 1 uV,
at about 0.3 s a point. It was traced to the buffer's low-voltage cascode NMOS mirror:
with its two sources replaced by ideal transconductors in a copy, the sweep converged in
a few iterations a point. No fault of the circuit was found behind it. The dc bench is
held to 41 points and the ratio bench to 5 points, which keeps the 50 mismatch samples to
a few minutes.

Swapped amplifier inputs latch, with no crossover
-------------------------------------------------

With the replica amplifier's inputs swapped, the operating point latches: REP sits 0.3 V
to 1.2 V off OUT and the loop gain is far below 1 at every frequency. The loop bench
first stopped with an error there, which a planted fault counts as a crash. A loop gain
below 1 from the lowest frequency on is now reported as a margin of -180 deg with a note,
and the bench prints the loop's offset at the operating point. The correct loop reads
67 deg at tt.

Start-up bench released UP too early
------------------------------------

The first startup bench released UP when OUT passed the set point. OUT then fell back to
the voltage of the loop filter's capacitor, 37 mV below the set point. The bench now
watches the capacitor's node.

Stale tables after a failed analysis
------------------------------------

Reading the decks again showed that the dc deck's DN sweep and the loop decks' later
states write vectors that are looked up in the current plot. Had one of those analyses
failed, the vectors of the previous analysis (the UP sweep, or the previous state) would
have been written under the new name, and the dc bench would have compared UP with itself
and read a mismatch of zero. No such failure was seen in a run. The decks now destroy
every plot before each later analysis, so a failed one leaves no table and the bench
fails. The startup bench also writes its stop time, and its figures fail when the run
ended early (known-answer case startup_short_run). The figures at tt were unchanged by
this (dc, loop, buffer and startup through signoff sim).

Phase margin past a full turn
-----------------------------

With C_C moved onto the sense gate (the planted fault miller_cap_on_sense_pin), the loop
bench printed margins of 434 deg and 435 deg at tt: the probe's phase, unwrapped from the
lowest frequency, had turned upward by more than 180 deg before the crossover. The margin
is now taken within (-180, 180] deg, and the same run reads 73.8 to 75.3 deg. The
known-answer case loop_past_turn, whose tables tests/generate_loop_past_turn.tcl writes,
holds a loop with 435 deg unwrapped and 75 deg of margin.

Crossings of the ranges, first circuit
--------------------------------------

``make corners`` on the circuits of commit bfd9668 ran the dc, charge, loop, buffer,
startup and function benches at the five crossings that CI does not run (ff_hot_1v62,
ss_hot, ss_cold_1v98, ss_cold_rc_low, ff_hot_rc_high; 4 minutes of wall time). Every row
was met at every crossing except the function row, which misses where it misses at
ff_hot, at the ends of the output range (gain in uA at vpos 0 / 0.5 / 1):

==============  =========================  ======
crossing        function                   status
==============  =========================  ======
ff_hot_1v62     87.45 / 92.04 / 87.66      missed
ss_hot          87.05 / 93.38 / 89.79      missed
ss_cold_1v98    93.00 / 93.54 / 91.77      met
ss_cold_rc_low  93.45 / 95.17 / 92.91      met
ff_hot_rc_high  88.49 / 91.40 / 87.44      missed
==============  =========================  ======

The narrowest of the other margins there: replica_crossover 2.02 MHz at ss_hot with
vpos = 1 (at least 2), pm_replica 64.4 deg at ff_hot_1v62, startup_bias 32.8 us at
ff_hot_rc_high, net_charge 3.31 fC at ff_hot_rc_high. The replica crossover at ss_hot
is the one to watch when the core is drawn: its wiring adds to UPR and REP.
