.param vpos=0.5
.param sel=0
.param state=0
.param upon={state == 1 ? 1 : 0} dnon={state == 2 ? 1 : 0}
.param injection=0
.include load.inc

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u
RREF vdd iref 10meg

* CURRENT SELECT
VSEL selsource 0 {sel * vdd}
RSEL selsource sel 1k

* STEERING STATE
VUP upsource 0 {upon * vdd}
RUP upsource up 1k
VDN dnsource 0 {dnon * vdd}
RDN dnsource dn 1k

* OUTPUT HELD AT ITS SET POINT
* The forcing voltage leads OUT by the 100 uA drop in the UP-alone and DN-alone states.
VSENSE out load 0
VFORCE force 0 {0.5 + vpos * (vdd - 1) - (upon - dnon) * 0.1}
RFORCE force load 1k

* LOOP-GAIN PROBE
* From the loop's input (probe_input) to its output (probe_output). Voltage injection
* first (injection = 0), then current injection into the output.
VPROBE probe_input probe_output dc 0 ac {1 - injection}
IPROBE 0 probe_output dc 0 ac {injection}

.control
set wr_singlescale
set wr_vecnames
shell rm -f loop_*.dat loop.par

* states 0, 1 and 2: idle, UP alone, DN alone
foreach state 0 1 2
  alterparam state=$state
  alterparam injection=0
  reset
  * Each analysis starts with no plot left, so one that fails leaves no vectors and its
  * table is missing, never written from an earlier state's run.
  destroy all
  op
  let offset = v(probe_output) - v(out)
  echo "offset$state = $&offset" >> loop.par
  destroy all
  ac dec 40 1k 1g
  let a = v(probe_output)
  let b = v(probe_input)
  wrdata loop_{$state}_v.dat a b
  alterparam injection=1
  reset
  destroy all
  ac dec 40 1k 1g
  let vi = i(vprobe)
  wrdata loop_{$state}_i.dat vi
end
echo "states = 3" >> loop.par
.endc
