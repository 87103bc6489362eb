ring: limiter overshoot with runs of 16 ones and zeros at the largest input
* ==============================================================================
* ring.spice    output overshoot at the largest input
* ==============================================================================

* KLU rather than the default sparse solver, because the offset loop's
* integrator costs the sparse solver many Newton failures (eye2g and hbm at
* tt: the same figures in about a quarter less time)
.option klu

.include ip/raimatch.spice
.include benches/trim_code.spice
.include benches/comparator_rest.spice
.param speed=1
.param ui  = {speed > 0.5 ? 500p : 1n}
.param ramp = 125p

* supply, mode and reference
* SPEED is tied to a rail through 1 kohm (no voltage source on gates alone).
Vdd   vdd    0      {vdd}
Rsph  vdd    speed  {speed > 0.5 ? 1k : 1t}
Rspl  speed  0      {speed > 0.5 ? 1t : 1k}
Rpd   pd     0      1k
Iref  vdd    iref   50u

* launch with no channel, 400 mV open circuit behind 50 ohm a side
* Linear 125 ps ramps, so 100 ps from 10 to 90%.
Vsp   sp     bp     pulse(-0.1  0.1  2n  {ramp}  {ramp}  {16*ui - ramp}  {32*ui})
Vsn   sn     bn     pulse( 0.1 -0.1  2n  {ramp}  {ramp}  {16*ui - ramp}  {32*ui})
Rsp   sp     padp   50
Rsn   sn     padn   50

* balanced start
* The offset loop's 4 us filter takes its state from the operating point, and
* the pattern's mean is zero, so the launch starts balanced and steps to its
* first low level just before the first edge.
Vbp   bp     vdd    pwl(0  0.1  1.8n  0.1  {1.8n + ramp}  0)
Vbn   bn     vdd    pwl(0 -0.1  1.8n -0.1  {1.8n + ramp}  0)

Xdut  padp  padn  outp  outn  speed  pd  iref  code0  code1  code2  code3  code4  code5  code6  hold  strobe  swap  cmp  vdd  0  raimatch
Cop   outp  0  30f
Con   outn  0  30f

.save v(outp) v(outn)

* second period, rising edge then falling edge
.csparam rise = {2n + 32*ui}
.csparam fall = {2n + 48*ui}
.csparam next = {2n + 64*ui}
.csparam ui   = {ui}
* Steps of up to 20 ps give the overshoot of 5 ps steps within 0.003 points
* (ss_hot, 1 Gb/s: 6.3786 against 6.3763%).  At up to 10 ps the runs at
* 1 Gb/s stopped at 50 ns with the timestep too small at the clamp's VSS
* node, once the trim was in the netlist.
.tran 10p {2n + 66*ui} 0 20p

.control
run
let diff = v(outp) - v(outn)
let settle = fall - 2*ui
meas tran high    avg diff  from=$&settle  to=$&fall
let settle = next - 2*ui
meas tran low     avg diff  from=$&settle  to=$&next
meas tran peak    max diff  from=$&rise    to=$&fall
meas tran trough  min diff  from=$&fall    to=$&next
let over_rise = 100 * (peak - high) / high
let over_fall = 100 * (trough - low) / low
let overshoot = over_rise
if over_fall > over_rise
  let overshoot = over_fall
end
echo "overshoot_rise_pct = $&over_rise"
echo "overshoot_fall_pct = $&over_fall"
echo "overshoot_pct = $&overshoot"
.endc
.end
