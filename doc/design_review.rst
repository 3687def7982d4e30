Design review
=============

Findings 1 to 13 come from the design review of the plan, made before any circuit was
drawn; this table carries each as a concrete case. Each has a fix in the design and a
bench row or run that covers it. Finding 14 comes from a second reading of the
plan (its case 1), and it was simulated on the first circuit: with C_C on the sense gate,
as the plan first had it, the loop bench at tt read a crossover of 18.1 to 19.7 MHz and
margins of 74 to 75 deg, against 2.97 to 3.24 MHz and 66 to 67 deg for the circuit as
built (signoff run on the circuits of commit bfd9668).

Findings 15 to 25 come from the review of the plan's revision after the first circuit
(numbered 14 to 24 there): the cause of the charge gain lost at ff_hot, the bench that
reads it, the headroom at the range ends, a closed loop around the first circuit with
narrow pulses, and a first trial of the switches below per-group cascodes. No limit of
the specification was eased for any of them.

Findings 26 to 39 come from the review of the landed circuit (numbered 25 to 38 there),
probed at corners and rates that no row ran, and from the review of the plan's revision
that followed it. Finding 40 is the skewed configuration's own, from its first run. The rows that see them are built and run on the landed circuit.
Finding 40 is answered in the circuit and findings 28 and 37 are narrowed by the cascode
bias. The mirrored and dummied switch and cascode rows of finding 31 were drawn and
taken back, since they moved the narrow-pulse gains out of their rows. For findings 26, 27 and 29 a switching form with steering
cascodes was tried by path and not landed (design notes, "Steering cascodes with kicked
gates"), and every row that the landed circuit misses stands in signoff/pending with its
figure. Findings 35 and 36 concern power-down, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - 1
     - A plain Miller buffer has its native pair's drains at VDD - V_SG of a PMOS load.
       With OUT at VDD - 0.5 V the pair leaves saturation (at ss_cold above about
       0.9 V), IDLE stops following OUT and charge sharing grows.
     - high
     - opatrak_buffer has a folded-cascode first stage, so the pair's drains sit about
       0.2 V below VDD.
     - buffer bench (pm_buffer), charge bench (net_charge) and dc bench at vpos = 1 at
       every corner, with idle_out_mv printed by both
   * - 2
     - A replica loop slow enough to filter its own noise cannot also slew as start-up
       needs, so its crossover sits between 0.7 and 2.4 MHz and it copies the replica's
       noise to the UP gates at 1 MHz (8.5 to 11 pA/rtHz).
     - high
     - A fast loop, Miller-compensated by C_C from REP to UPR, crossing between 2 and
       5 MHz. The main UP gates take UPG from UPR through R_UP and C_UP, a 27 kHz
       low-pass.
     - noise bench (noise), loop bench (pm_replica, crossover_mhz printed), startup
       bench (startup_replica)
   * - 3
     - A 1 Mohm VBN filter resistor gives 5.1 pA/rtHz of its own at OUT, and holding
       1.5 pA with it needs a capacitor that settles in about 70 us.
     - medium
     - R_BN of 100 kohm with C_BN of 40 pF, the same rule for R_UP (100 kohm) and C_UP
       (60 pF plus the main UP gates), and native anti-parallel bypass devices across
       each resistor for start-up.
     - noise bench (noise), startup bench (startup_bias)
   * - 4
     - NMOS flicker noise was missing from the budget: four nfet_01v8 units at L = 2 um
       give 5.5 pA/rtHz at 1 MHz, taking the total to 9.2 to 10.4 pA/rtHz.
     - high
     - DN units and the reference at L = 5 um with the same overdrive, which also
       lowers their mismatch.
     - noise bench (noise), ratio bench (mismatch_sigma)
   * - 5
     - From a discharged loop filter the DN replica carries nothing, the loop drives UPR
       to VDD, and UP stays off while the phase detector asks for UP.
     - high
     - UPR is held within about 80 mV of VDIO in both directions. VDIO is the gate
       voltage of a diode-connected UP unit at 25 uA.
     - startup bench, which starts from a discharged filter with UP asserted
       (startup_bias, startup_replica, startup_buffer)
   * - 6
     - With the supply at 0 V a precharged OUT discharges through the PMOS drain diodes,
       so a start-up run from a precharged filter does not start where it claims.
     - medium
     - The startup bench starts from a discharged filter and holds UP asserted until OUT
       reaches its set point. A settling time never reached prints the window's length.
     - startup bench at every vpos
   * - 7
     - The 1 pF shunt moves OUT by 91 mV in 1 ns of net current, which takes the UP stack
       past its knee at +2 ns near the top of the range, and cycles of one sign walk OUT
       away from its set point.
     - high
     - The function bench alternates the sign of the phase error between trains. The
       sources hold their current within 1 % of its mid-range value from 0.4 V to
       VDD - 0.4 V at every corner.
     - function bench (function, function_typical) at vpos 0 and 1, and the project's
       row headroom; since the core with quiet steering nodes the function row is met
       at every corner and position (design notes)
   * - 8
     - The DN stack's headroom is worst hot, not cold, since the overdrive rises about
       1.6 times from -40 C to 125 C.
     - medium
     - Every source and cascode is sized for its overdrive at 125 C.
     - dc bench (pump_current_low) at ff_hot, and the slow and hot crossing
   * - 9
     - The buffer's class-A output sinking 100 uA loses output current and its second
       pole, so a margin taken at idle only hides a drop from 60 to about 45 deg.
     - medium
     - The loop and buffer benches run the idle, UP-alone and DN-alone states and print
       pm_deg for each.
     - loop bench (pm_replica), buffer bench (pm_buffer)
   * - 10
     - The model row and its fault, run as many short transients, dominate CI time.
     - medium
     - One transistor transient a model run, stepping the phase error with alternating
       sign, after block runs of about a minute.
     - model bench (model_agreement); the CI wall time is in each landing's note
   * - 11
     - A current or offset slip is absorbed by the model's characterisation, so the
       model row cannot catch it.
     - medium
     - The model's planted fault is a slip the characterisation does not see. The
       buffer's output sink at a tenth of its width is not caught on the quiet-steering
       core, so the fault is C_IDLE's bottom plate on UPG (design notes, model fault).
     - the [[fault]] cidle_on_upg on spec:model_agreement
   * - 12
     - Swapped replica amplifier inputs leave REP unsettled, and a voided start-up run
       counts as a crash, not a catch.
     - low
     - The fault is aimed at pm_replica, where the loop gain turns by 180 deg.
     - the [[fault]] swapped_replica_inputs on spec:pm_replica
   * - 13
     - The IDLE node steps when it delivers 100 uA before the buffer responds, about
       6 fC with the sign of the phase error.
     - medium
     - C_IDLE of 10.4 pF on IDLE holds it within about 20 mV for 2 ns of 100 uA.
     - charge bench (net_charge, idle_out_mv printed); the model takes the IDLE step
       into each pulse's switching charge, from one-side pulses with the buffer holding
       IDLE (model bench)
   * - 14
     - A loop-gain probe in the REP net also cuts the C_C path, since C_C runs from REP
       to UPR. The probe then measures the amplifier plus C_C: a loop with 37 deg reads
       about 80 deg, and one with swapped inputs reads over 90 deg although it latches.
     - high
     - The amplifier's sense gate has its own pin, REPS, apart from the C_C terminal REP.
       The top cell ties them. The loop bench breaks the loop in series with the REPS
       gate only.
     - loop bench (pm_replica, and the project's own row replica_crossover, 2 to 5 MHz);
       the faults swapped_replica_inputs (the loop latches and pm_replica reads
       -180 deg) and miller_cap_on_sense_pin (C_C moved onto REPS: the probe reads 18.1 to
       19.7 MHz and 74 to 75 deg at tt, loop bench on a patched copy through signoff
       sim, and replica_crossover fails)
   * - 15
     - The node between cascode and switches follows OUT while steered to OUT and IDLE
       while steered away, so the side that switches while OUT and IDLE differ sends
       that node's charge to the wrong place. The charge gain read 87 to 88 uA at ff_hot
       on the first circuit.
     - high
     - Switches below the cascodes: each group of two units steers its joined drain
       through a triode switch pair to two cascodes, one on OUT and one on IDLE, so the
       conducting cascode holds the switch node whatever OUT does.
     - function bench (function, function_typical) at every corner and output position
       on the extracted core, and the crossings (make corners)
   * - 16
     - A function window that ends before the filter settles counts OUT's own charge as
       lost: 200 fF on OUT took 7.4 uA off a reading over 10 ns cycles.
     - medium
     - The function bench runs trains with a 40 ns tail and restores the filter to the
       set point in each tail, so OUT ends every window where it began.
     - known-answer cases function_output_capacitance (200 fF reads the full gain within
       1 %) and function_alternating_output_capacitance (the 10 ns-cycle form reads
       91.85 uA, low by the charge on the 200 fF)
   * - 17
     - With the steering devices as the cascodes, driven between the rail and a reduced
       on level, the driver's last stage cannot pull an UP gate to its on level at
       ff_hot within a pulse.
     - high
     - That form was not built.
     - none needed; recorded so that the form is not tried again without a new driver
   * - 18
     - No plain follower makes the reduced on levels of that form at ss_cold, and
       holding them within 10 mV against both groups' gate charge costs 80 to 300 uA.
     - high
     - As finding 17.
     - as finding 17
   * - 19
     - Settled 40 ns cycles would read line loading, IDLE's recovery and the driver's
       duty at a quarter of the pump's rate.
     - medium
     - Trains of four 100 MHz cycles of one sign, each followed by 40 ns without pulses.
     - function bench (function, function_typical) and model bench (model_agreement)
   * - 20
     - A net 1 ns pulse moves OUT 91 mV past its set point, so a stack budgeted at the
       range ends leaves the cascode in triode at the peaks, and the units' node follows
       OUT again. Four cycles of one sign add about 27 mV more.
     - medium
     - The core's cascodes have lines of their own (VCU, VCD) that split the stack
       between units and cascodes at every corner, and the cascodes are 0.8 um long for
       their gain near the knee.
     - the project's row headroom (largest change of I_UP or I_DN from mid-range over
       0.4 V to VDD - 0.4 V, 1 % or less at every corner, dc bench), and function at
       vpos 0 and 1
   * - 21
     - A replica stack at a group's width runs at half a group's density, so its drain
       sits about 40 mV off the main units' and the UP/DN ratio moves by 0.29 % at
       ff_hot.
     - medium
     - The replica's switch and cascode are one finger of a group path's two.
     - dc bench (updn_mismatch) at ff_hot, and the core's own row core_mismatch
   * - 22
     - Output current starts about 200 ps after the pin rises, so narrow pulses from a
       phase detector near lock fall into a dead zone (0 fC from 150 ps pulses at
       ss_cold on the first circuit).
     - high
     - The driver's delay from pin to output current is as short as the sizes allow,
       and is recorded at tt, ss_cold and ff_hot (design notes).
     - the project's rows narrow_net_charge (300 ps pulses, 10 fC or less) and
       narrow_gain (+-100 ps on 300 ps pulses, 90 to 110 uA), at every corner and
       output position
   * - 23
     - The steering pair broke before it made, so the switch node was pulled away and
       recovered as a 250 uA spike.
     - medium
     - The driver closes a group's new path before it opens the old one.
     - narrow_net_charge, narrow_gain and net_charge
   * - 24
     - UP's current fell 44 ps after DN's at turn-off, so OUT rippled by 5 to 25 mV in a
       reference cycle with no net charge to show it.
     - medium
     - The same driver delay on both sides at every corner.
     - the project's row turnoff_skew (20 ps or less, from the side currents); the
       charge bench also prints ripple_mv
   * - 25
     - In the new form the off cascode's source sags until the cascode stops, and at
       each turn-on the units' joined drain shares charge with it and recovers through
       the cascode over about a nanosecond. A first trial read 92.5 to 95.3 uA.
     - high
     - A bootstrap capacitor from each path's cascode source to the other path's switch
       gate pushes the source below cut-off as its switch opens and returns the same
       charge as it closes, so the joined drain does not dip (design notes).
     - function, narrow_gain, net_charge; the probe of the charge by path
       (signoff/probes/paths.toml)
   * - 26
     - The off OUT cascode does not turn off between pulses at ff_hot, so the charge per
       cycle depends on the reference period: 300 ps pulses at OUT = 0.5 V give 7.95 fC
       at 100 MHz and 10.02 fC at 25 MHz.
     - high
     - Open. Steering cascodes whose gates are kicked towards the rail while off, tried
       by path, left under 0.1 fC after a pulse at both rates but were not landed
       (design notes, "Steering cascodes with kicked gates"). The charge split shows the
       landed circuit's tail: UP 16.02 fC and 15.60 fC at 25 MHz (ff_hot, fs, vpos 0),
       DN 2.1 fC at most.
     - the project's row narrow_net_charge_25mhz (300 ps pulses at 25 MHz, 10 fC or
       less) in both configurations, listed in signoff/pending; the charge bench prints
       each side's tail (tail_up_fc, tail_dn_fc); probe charge_split; the stretch row
       narrow_net_charge_stretch (3 fC)
   * - 27
     - The turn-off race is a PMOS edge against an NMOS edge, and no skewed corner was
       run: 31.2 ps at sf and 39.0 ps at fs against the 20 ps row.
     - high
     - Open. The steering trial's phase generator, with a transmission gate so that both
       sides pass the same stages, read 0.7 to 5.8 ps at sf and 15.3 to 26.3 ps at fs
       with SEL low, but 30.8 ps at fs and 232 ps at sf with SEL high (design notes).
     - signoff/opatrak_skewed.toml (sf at 1.62 V and -40 C, fs at 1.98 V and 125 C)
       with turnoff_skew, turnoff_skew_half, narrow_net_charge, net_charge, narrow_gain,
       narrow_gain_up, narrow_gain_dn and function; turnoff_skew_half in
       signoff/opatrak.toml too
   * - 28
     - The UP cascodes are in triode at the top of the range when hot (V_SD 0.183 V
       against V_dsat 0.197 V at ff_hot, OUT at VDD - 0.5 V).
     - medium
     - Open, narrowed. VCU comes from a replica of the UP stack: at VDD - 0.5 V the UP
       cascodes are 5 mV (ff_hot) and 24 mV (fs) into triode, against 13 mV and 37 mV
       with the single diode, and the units keep 24 mV or more (design notes, "The stack
       at the range ends"). A replica that saturated both left the cold units too near
       their knee for the replica loop.
     - probe stack_op at tt, ss_cold, ff_hot, sf and fs; function at vpos 1 in both
       configurations
   * - 29
     - Inside a 300 ps pulse the current never settles, so the narrow-pulse gain is set
       by the turn-on transient and its fixed kick.
     - medium
     - Open, with findings 26 and 27. The charge split gives the landed circuit's
       switching charge per pulse at each corner.
     - narrow_gain, narrow_gain_up and narrow_gain_dn at every corner of both
       configurations; the stretch row narrow_gain_150ps_stretch on 150 ps pulses
   * - 30
     - The gain rows average UP and DN, so one side can miss while the row passes (UP
       88.3 uA and DN 98.4 uA at ff_hot, vpos 0, where the row reads 93.3 uA).
     - medium
     - Each side's own gain from trains of +100 ps, 0 and -100 ps of phase error, each
       signed train after one of no error.
     - the project's rows narrow_gain_up and narrow_gain_dn (90 to 110 uA) in both
       configurations; known-answer cases function_sides and function_sides_swapped
   * - 31
     - Lesser points: the delay and skew crossings could take a turn-on spike for the
       current's rise; start-up was run from a 10 us ramp only; the amplifiers' fold
       sources and the reference copy have almost no room at ff_hot; the datasheet gave
       no IREF tolerance, IREF pin voltage or reference rate; the core's switch and
       cascode rows are neither mirrored nor dummied.
     - low
     - The current's rise is now the last rise through half its on-level before its
       fall. The datasheet gives the reference rates, the IREF tolerance and the IREF
       pin voltage at every corner of both configurations. The ramp, the fold sources and
       the reference copy are open, and so are the mirrored switch and cascode rows:
       drawn mirrored and dummied, they raised every narrow-pulse gain by about 1 uA,
       and DN's gain at ss_cold went over its row's 110 uA (design notes, "Mirrored switch and
       cascode rows").
     - known-answer case charge_turn_on_spike; the dc bench's iref_v
   * - 32
     - CI took 38 min 53 s against its 30 minute aim, most of it in the transient
       benches at 10 ps steps over 20 cycles and in the model fault.
     - medium
     - Steps of 100 ps at most between the edges, where the step limit alone bound,
       fewer settling cycles, and fewer knee levels in the model bench, each shown
       against the former run (design notes, bench cost).
     - the CI wall time in each landing's note; the design notes' table of bench CPU
       time
   * - 33
     - Power has 7 % of margin at tt (1.027 mW), and the buffer's class-A output stage
       takes 150 uA of it.
     - low
     - Open. The buffer's output current is to be cut where its phase margin allows.
     - power at tt
   * - 34
     - Whatever keeps an off OUT cascode near conduction feeds OUT for the whole cycle,
       and a clamp cannot hold a standing current of 50 nA.
     - high
     - No keep-alive is used. The landed off paths keep no current, and the steering
       trial holds an off cascode by its gate, not by a current.
     - the project's row off_current (current into OUT with UP and DN low, 50 nA or
       less over 0.5 V to VDD - 0.5 V) in both configurations; known-answer cases
       dc_off_low_end and dc_off_high_end
   * - 35
     - In power-down the lvt UP units leak their joined drains up to VDD, and OUT takes
       16.6 nA at ff_hot.
     - high
     - Open, with power-down. Each joined drain is to be pulled to its far rail in
       power-down.
     - none yet: power-down has no circuit or row
   * - 36
     - The power-down edges move the cascode gate lines and put 13 to 15 fC on OUT.
     - medium
     - Open, with power-down. VCU and VCD are to stay near their levels in power-down.
     - none yet: power-down has no circuit or row
   * - 37
     - 50 mV over V_dsat does not fit the stack at ff_hot: -23 mV (UP) and -10 mV (DN)
       at 0.4 V and VDD - 0.4 V.
     - medium
     - Open, narrowed as finding 28. The units are saturated everywhere and the DN
       cascodes at 0.5 V; the UP cascodes miss by 5 mV and 24 mV at VDD - 0.5 V hot, and
       at 0.4 V and VDD - 0.4 V the cascodes fall 43 to 122 mV short at ff_hot and fs,
       where the UP stack needs 441 to 463 mV. Wider UP cascodes or a lower unit
       overdrive are the levers left.
     - probe stack_op; function at vpos 0 and 1; headroom
   * - 38
     - The new rows would about double the transient load while reltol is at its
       converged floor.
     - medium
     - As finding 32. Each bench's CPU time was tabled before the skewed configuration
       was added.
     - as finding 32
   * - 39
     - A plain keep-alive of 1 uA a path with the bootstrap MIMs removed made the delays
       290 to 475 ps and the skew 72 to 170 ps, and left 403 nA into OUT between 25 MHz
       pulses.
     - high
     - Recorded so that the form is not taken again without trying it by path.
     - narrow_net_charge_25mhz, turnoff_skew, off_current
   * - 40
     - At sf (1.62 V, -40 C) the replica loop does not regulate: the amplifier's window
       reference has no room, its gate vgc sits at 17 mV, the catch XMKP holds UPR at
       VDIO, and UP delivers 94.4 to 95.1 uA against DN's 100.3 to 100.8 uA (6.36 %).
     - high
     - The catch pair is short and wide and most of the lower edge's offset is a 47 kohm
       drop below VDIO, so vgc keeps 76 mV at sf, and the catch stays off at ss_cold
       with resistors low, where 31 kohm let it hold UPR (design notes, "Replica
       amplifier's window at 1.62 V and -40 C").
     - updn_mismatch in signoff/opatrak_skewed.toml; probe window_op; the loop and
       start-up benches at the crossing ss_cold_rc_low in make corners
   * - 41
     - Equal standard-cell inverters on UP and DN: DN's heavier pin load narrows its
       pulse, and the 300 ps rows fail at ss_cold.
     - medium
     - The datasheet states the drive that its timing and 300 ps figures assume.
     - no bench; datasheet text
