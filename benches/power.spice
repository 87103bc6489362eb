power: VDD power with PRBS7 data at the mode's rate
* ==============================================================================
* power.spice    supply power with data
* ==============================================================================

* KLU rather than the default sparse solver, because the offset loop's
* integrator costs the sparse solver many Newton failures (eye2g and hbm at
* tt: the same figures in about a quarter less time)
.option klu

.include ip/raimatch.spice
.include benches/trim_code.spice
.include benches/comparator_rest.spice
.include build/prbs/prbs7_2g.spice
.include build/prbs/prbs7_1g.spice
.param speed=1

* supply, mode and reference
* SPEED is tied to a rail through 1 kohm (no voltage source on gates alone).
Vdd   vdd    0      {vdd}
Rsph  vdd    speed  {speed > 0.5 ? 1k : 1t}
Rspl  speed  0      {speed > 0.5 ? 1t : 1k}
Rpd   pd     0      1k
Iref  vdd    iref   50u

* data at the mode's rate, launched with no channel
* Both generators run unloaded. The mode picks one, and the 50 ohm a side
* is placed after the pick.
Xs2g  p2g  n2g  vdd  prbs7_2g
Xs1g  p1g  n1g  vdd  prbs7_1g
Bsp   sp   vdd  v = {speed > 0.5 ? 1 : 0} * (v(p2g) - v(vdd)) + {speed > 0.5 ? 0 : 1} * (v(p1g) - v(vdd))
Bsn   sn   vdd  v = {speed > 0.5 ? 1 : 0} * (v(n2g) - v(vdd)) + {speed > 0.5 ? 0 : 1} * (v(n1g) - v(vdd))
Rsp   sp   padp  50
Rsn   sn   padn  50

Xdut  padp  padn  outp  outn  speed  pd  iref  code0  code1  code2  code3  code4  code5  code6  hold  strobe  swap  cmp  vdd  0  raimatch
Cop   outp  0  30f
Con   outn  0  30f

.save i(vdd)

* The average skips the first 10 ns of bias settling.  At up to 10 ps a step
* the run stopped at 66 ns at tt with the timestep too small at the clamp's
* VSS node, once the trim was in the netlist.  At up to 20 ps, the eye
* benches' step, it gave 16.075 mW at tt and 2 Gb/s.
.tran 10p 70n 0 20p
.meas tran supply_a avg i(vdd) from=10n to=70n
.meas tran power_mw param='-supply_a * vdd * 1e3'
.end
