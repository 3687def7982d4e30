# Opatrak

<!-- status: begin -->
STATUS_LINES
<!-- status: end -->

Opatrak is a 100 uA charge pump for the clock PLL of a processor, in SKY130 at transistor
level, with output tracking. Four UP and four DN units of 25 uA each, in two groups a side,
are steered between the loop-filter output OUT and an idle drain IDLE. A quarter-scale
replica of one unit of each side has its drain (REP) servoed to OUT by a folded-cascode
amplifier with a native input pair; the amplifier sets the UP gate, so UP and DN stay
matched as OUT moves over 0.5 V to VDD - 0.5 V. A unity-gain buffer holds IDLE at OUT, so
the steered-away current sees the same voltage as the output. It runs from 1.62 V to
1.98 V and from -40 C to 125 C, with a 20 uA reference and no trim.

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
reason for each size beside the device. `opatrak` is the top; `opatrak_open` is the same
circuit with its probe points brought out: each side's output drains (OUTU, OUTD), and the
two feedback paths as pin pairs for the loop-gain probes. The core is drawn by
`layout/opatrak_core.tcl` in Magic from the kit's device generators, and every row
simulates its extraction.

## Results

<!-- results: written by doc/results.tcl -->
<!-- results end -->

The noise figure is an estimate from .noise with the pump held static, since ngspice has
no periodic noise analysis. The datasheet ("Opatrak datasheet") and the design notes and
review are in doc/.

## Commands

    make          # the core's layout, then the function bench at tt: the pump doing its job
    make check    # the known-answer tests, the layout, then signoff run on every configuration in signoff/
    make layout   # the core's GDS, build/layout/opatrak_core.gds
    make corners  # the crossings of the specification's ranges that CI does not run

One bench at one corner, as used while designing (after `make layout`):

    signoff sim signoff/opatrak.toml BENCH --corner C --at vpos=V

with BENCH one of dc, ratio, charge, narrow, noise, loop, buffer, startup, function,
narrow_function, C one of tt, ss_cold, ff_hot, and V one of 0, 0.5, 1 (OUT at 0.5 V, VDD/2,
VDD - 0.5 V). The probes that the design notes cite are in benches/probes and
signoff/probes. CI runs `.ci/run`, which checks its tools and calls `make check`; after a
run, `tclsh doc/results.tcl "RUN"` writes the tables above and the datasheet's from its
reports.

## Tools

The project needs `signoff`, the project's sign-off command, with ngspice 45 or newer,
Magic, the SKY130 kit under `$PDK_ROOT`, Tcl with tcllib and GNU make. ImageMagick is
needed only to redraw the datasheet's plots (`tclsh doc/plots.tcl RUN_FOLDER`), and
KLayout's Python module only for the picture of the layout (`make render`). The last line
of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that fails stands in signoff/pending, with its reason; it is not a
sign-off.
