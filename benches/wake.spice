wake: PD falling, the trim's search by the logic, then PRBS7 at 2 Gb/s
* ==============================================================================
* wake.spice    wake-up through calibration to error-free data
* ==============================================================================

* KLU rather than the default sparse solver, because the offset loop's
* integrator costs the sparse solver many Newton failures (eye2g and hbm at
* tt: the same figures in about a quarter less time)
.option klu

.include ip/raimatch.spice
.include benches/channel.spice
.include build/prbs/prbs7_2g_wake.spice
.param speed=1

* Input-referred offset applied at the pads, about three sigma of the
* untrimmed receiver's, so that the search must move the code far from its
* middle and the loop starts from what the trim leaves.
.param offset_mv=23
.csparam vddval = {vdd}

* ------------------------------------------------------------------------------
* Supply, mode, PD, reference and clock
* ------------------------------------------------------------------------------

* PD falls at t = 0, so the transient starts from the powered-down receiver.
* The host starts IREF on the same edge and runs CLK at 50 MHz for 6 us, past
* READY, and then stops it, as it may once READY is high.
Vdd   vdd    0      {vdd}
Rsph  vdd    speed  {speed > 0.5 ? 1k : 1t}
Rspl  speed  0      {speed > 0.5 ? 1t : 1k}
Vpd   pdsrc  0      pwl(0 {vdd} 1n 0)
Rpd   pdsrc  pd     1k
Iref  vdd    iref   pwl(0 0 1n 50u)
Vclk  clk    0      pulse(0 {vdd} 10n 200p 200p 9.8n 20n 300)

* ------------------------------------------------------------------------------
* Calibration logic
* ------------------------------------------------------------------------------

* raimatch_cal runs in Icarus through d_cosim.  The bridges' thresholds and
* edges are those of sky130_fd_sc_hd cells at this supply, and d_cosim's own
* delay stands for the flops' clock-to-output time.
.model cal        d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/raimatch_cal.vvp"]
+                 delay=400p
.model to_logic   adc_bridge in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=50p fall_delay=50p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

Ain   [clk pd speed cmp] [dclk dpd dspeed dcmp] to_logic
Acal  [dclk dpd dspeed dcmp]
+     [dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dhold dstrobe dswap dready] cal
Aout  [dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dhold dstrobe dswap dready]
+     [code6 code5 code4 code3 code2 code1 code0 hold strobe swap ready] from_logic

* ------------------------------------------------------------------------------
* Source, channel, offset and receiver
* ------------------------------------------------------------------------------

Xsrc  txp  txn  vdd  prbs7_2g_wake
Xch   txp  txn  chp  chn  0  channel
Voffp chp  padp  {offset_mv * 0.5m}
Voffn chn  padn  {-offset_mv * 0.5m}
Xdut  padp  padn  outp  outn  speed  pd  iref  code0  code1  code2  code3  code4  code5  code6
+     hold  strobe  swap  cmp  vdd  0  raimatch
Cop   outp  0  30f
Con   outn  0  30f

.save v(outp) v(outn) v(xdut.vbn) v(xdut.vbc) v(xdut.sp) v(xdut.sn) v(ready) v(hold)
+     v(strobe) v(swap) v(cmp) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)

.csparam burst = {prbs7_2g_wake_start}
.control

* ------------------------------------------------------------------------------
* Wake-up with the logic, then the burst
* ------------------------------------------------------------------------------

* The idle stretch runs at up to 20 ns a step.  Every edge of the clock, the
* logic's outputs and the burst is a breakpoint, and ngspice restarts from a
* small step there, so the comparator's evaluations and the burst's bits are
* followed closely.
let stop = burst + 135 * 500p
tran 100p $&stop 0 20n
let diff = v(outp) - v(outn)
wrdata eye.txt diff

* calibration
let half = $&vddval / 2
meas tran ready_s when v(ready)=$&half rise=1
let ready_us = ready_s * 1e6
let before = burst - 2n
let final = 0
let weight = 1
foreach pin code0 code1 code2 code3 code4 code5 code6
  meas tran level find v($pin) at=$&before
  if level > half
    let final = final + weight
  end
  let weight = 2 * weight
end

* reference code
* The chain is sampled 1 ns before each STROBE, with HOLD high and the trial
* code on the pins.  As in the benches with mismatch, two points of the linear
* DAC, the trials nearest zero on either side, give the code at which the
* output crosses zero, and the search's code is the last one below it.
let above = 1e3
let below = -1e3
let code_above = 0
let code_below = 0
let trial = 1
while trial <= 14
  meas tran strobe_at when v(strobe)=$&half rise=$&trial
  let sample = strobe_at - 1n
  meas tran out_trial find diff at=$&sample
  let trial_code = 0
  let weight = 1
  foreach pin code0 code1 code2 code3 code4 code5 code6
    meas tran level find v($pin) at=$&sample
    if level > half
      let trial_code = trial_code + weight
    end
    let weight = 2 * weight
  end
  if out_trial >= 0
    if out_trial < above
      let above = out_trial
      let code_above = trial_code
    end
  else
    if out_trial > below
      let below = out_trial
      let code_below = trial_code
    end
  end
  let trial = trial + 1
end
let reference = code_below + (code_above - code_below) * (0 - below) / (above - below)
let search = floor(reference)
let code_error = abs(final - search)
echo "crossing_code = $&reference"
echo "search_code = $&search"

* toggles of the logic's outputs after READY, on its own outputs' bridges
let after = time gt (ready_s + 1n)
let points = length(time)
let toggles = 0
foreach pin code0 code1 code2 code3 code4 code5 code6 hold strobe swap
  let level = v($pin) gt half
  let change = abs(level[1,$&points - 1] - level[0,$&points - 2])
  let counted = change * after[1,$&points - 1]
  let toggles = toggles + mean(counted) * (points - 1)
end
echo "ready_us = $&ready_us"
echo "final_code = $&final"
echo "code_error = $&code_error"
echo "toggles_after_ready = $&toggles"

* settling
* Each node is settled from the last time that it stood further than its
* tolerance from its value just before the burst, 0 if never.  The receiver
* has woken once the last of them has settled, because from then on it is in
* the state in which the burst is received.
meas tran vbn_end  find v(xdut.vbn) at=$&before
meas tran vbc_end  find v(xdut.vbc) at=$&before
meas tran diff_end find diff at=$&before
let scm = (v(xdut.sp) + v(xdut.sn)) / 2
meas tran scm_end  find scm at=$&before
let idle = time lt before
let vbn_us  = 1e6 * vecmax(time * idle * (abs(v(xdut.vbn) - vbn_end) gt 1m))
let vbc_us  = 1e6 * vecmax(time * idle * (abs(v(xdut.vbc) - vbc_end) gt 1m))
let out_us  = 1e6 * vecmax(time * idle * (abs(diff - diff_end) gt 5m))
let scm_us  = 1e6 * vecmax(time * idle * (abs(scm - scm_end) gt 1m))
let settle = vector(4)
let settle[0] = vbn_us
let settle[1] = vbc_us
let settle[2] = out_us
let settle[3] = scm_us
let wake = vecmax(settle)
let margin = burst * 1e6 - wake
let offset = diff_end * 1e3
echo "vbn_settle_us = $&vbn_us"
echo "vbc_settle_us = $&vbc_us"
echo "out_settle_us = $&out_us"
echo "source_cm_settle_us = $&scm_us"
echo "wake_us = $&wake"
echo "settle_margin_us = $&margin"
echo "out_offset_mv = $&offset"
.endc
.end
