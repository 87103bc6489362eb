psr: supply ripple and noise at the settled loop
* ==============================================================================
* psr.spice    supply ripple, noise and sensitivity
* ==============================================================================

* Each seed settles once, and the ripple, gain and noise analyses share the
* operating point.  KLU solves the operating points and the AC runs, and the
* noise run switches to the sparse solver, because this ngspice refuses .noise
* under KLU.  The operating point goes straight to source stepping, because
* gmin stepping fails at ff_cold and 1 Gb/s.
.option klu gminsteps=0

.include ip/raimatch.spice
.include benches/trim_code.spice
.include benches/comparator_rest.spice
.param speed=1

* bit rate and Nyquist frequency of the mode
.csparam rate    = {speed > 0.5 ? 2e9 : 1e9}
.csparam nyquist = {speed > 0.5 ? 1e9 : 500e6}
.csparam ui      = {speed > 0.5 ? 500p : 1n}
.csparam vddval  = {vdd}
.param   ui      = {speed > 0.5 ? 500p : 1n}

* ------------------------------------------------------------------------------
* Supply with ripple, quiet source reference
* ------------------------------------------------------------------------------

Vdd    vdd    0  dc {vdd} ac 1
Vquiet quiet  0  dc {vdd}
Iref   vdd    iref  50u

* SPEED is driven from the rippling rail when high, as a local gate would.
Vspd   spd    0  dc {speed*vdd} ac {speed}
Rspd   spd    speed  1k  noisy=0
Rpd    pd     0      1k  noisy=0

* ------------------------------------------------------------------------------
* Differential source about the quiet reference, 50 ohm a side
* ------------------------------------------------------------------------------

* The remote transmitter does not carry this rail, so the sources return to a
* quiet reference at VDD's DC level.  The drive is idle for the ripple.
* One bit of 2 mV at the source, 1 mV into a matched pair of pads, for the
* pulse response.
Vdiff  drive  0  dc 0 ac 0 pulse(0 2m {2 * ui} 10p 10p {ui - 10p} 1)
Ep     srcp   quiet  drive 0  0.5
En     srcn   quiet  drive 0 -0.5
Rsp    srcp   padp   50
Rsn    srcn   padn   50

* corner temperature as a node voltage, in degrees C
Btemp  tnode  0  v=temper
Rtemp  tnode  0  1k  noisy=0

* mismatch switch as a node, so that the control block can tell the nominal run
Vmm    mmnode  0  {MC_MM_SWITCH}

Xdut   padp padn outp outn speed pd iref code0 code1 code2 code3 code4 code5 code6 hold strobe swap cmp vdd 0 raimatch
Cout_p outp 0 30f
Cout_n outn 0 30f

.control

* ------------------------------------------------------------------------------
* Trim search
* ------------------------------------------------------------------------------

* Each seed gets the code that the calibration would load, found with HOLD
* high.  The logic keeps a trial bit while the output is not too high, so it
* ends on the largest code whose output is below zero, and chopping leaves
* that code where the comparator has no offset of its own.  The DAC is
* linear, so two operating points give the output's slope and the code below
* the crossing.  A third checks that code, and the slope gives its
* neighbours, whose steps lie between 0.70 and 1.39 of the mean at the
* carries (trim bench, 30 seeds, every corner and speed).
alter vhold dc = $&vddval
alter vcode dc = 32
op
let out = v(outp) - v(outn)
set out_low = "$&out"
alter vcode dc = 96
op
let out = v(outp) - v(outn)
let slope = (out - $out_low) / 64
let first = floor(32 - $out_low / slope)
if first < 0
  let first = 0
end
if first > 127
  let first = 127
end
set slope = "$&slope"
set code_first = "$&first"

alter vcode dc = $code_first
op
let out = v(outp) - v(outn)
let code = $code_first
if out > 0
  let code = $code_first - 1
  if out - $slope > 0
    let code = $code_first - 2
  end
else
  if out + $slope <= 0
    let code = $code_first + 1
  end
end
if code < 0
  let code = 0
end
if code > 127
  let code = 127
end
set code = "$&code"
alter vcode dc = $code
alter vhold dc = 0
echo "trim_code = $code"

* ------------------------------------------------------------------------------
* Trimmed receiver with the loop released
* ------------------------------------------------------------------------------

op
let offset = (v(outp) - v(outn)) * 1e3
set offset_out = "$&offset"
let offset_ctle = (v(xdut.drp) - v(xdut.drn)) * 1e3
let offset_stage1 = (v(xdut.xlim.ap) - v(xdut.xlim.an)) * 1e3
let offset_stage2 = (v(xdut.xlim.bp) - v(xdut.xlim.bn)) * 1e3
let temp_c = v(tnode)
set temp_c = "$&temp_c"
let nominal = 1 - v(mmnode)
set nominal = "$&nominal"
echo "offset_out_mv = $&offset"
echo "offset_ctle_mv = $&offset_ctle"
echo "offset_stage1_mv = $&offset_stage1"
echo "offset_stage2_mv = $&offset_stage2"

* ------------------------------------------------------------------------------
* Ripple at each stage, relative to the VDD ripple
* ------------------------------------------------------------------------------

ac lin 1 100meg 100meg
let ripple = db((v(outp) - v(outn)) / v(vdd))
let ripple_in = db((v(xdut.inp) - v(xdut.inn)) / v(vdd))
let ripple_ctle = db((v(xdut.drp) - v(xdut.drn)) / v(vdd))
let ripple_stage1 = db((v(xdut.xlim.ap) - v(xdut.xlim.an)) / v(vdd))
let ripple_stage2 = db((v(xdut.xlim.bp) - v(xdut.xlim.bn)) / v(vdd))
let ripple_stage3 = ripple
let ripple_loop = db((v(xdut.xloop.fp) - v(xdut.xloop.fn)) / v(vdd))
echo "ripple_db = $&ripple"
echo "ripple_in_db = $&ripple_in"
echo "ripple_ctle_db = $&ripple_ctle"
echo "ripple_stage1_db = $&ripple_stage1"
echo "ripple_stage2_db = $&ripple_stage2"
echo "ripple_stage3_db = $&ripple_stage3"
echo "ripple_loop_gate_db = $&ripple_loop"

* ------------------------------------------------------------------------------
* Gain and noise, quiet supply
* ------------------------------------------------------------------------------

* The band runs from 100 kHz, below the loop's corner, to the bit rate, which
* is wider than a decision circuit's noise bandwidth and so errs on the high
* side.
alter @vdd[acmag] = 0
alter @vspd[acmag] = 0
alter @vdiff[acmag] = 1
ac dec 20 100k $&rate
let gain = abs((v(outp) - v(outn)) / (v(padp) - v(padn)))
meas ac gain_flat find gain at=10meg
meas ac gain_nyquist find gain at=$&nyquist
set gain_flat = "$&gain_flat"
set gain_nyquist = "$&gain_nyquist"

option sparse
noise v(outp, outn) Vdiff dec 20 100k $&rate 1
set integrated = $curplot

* source resistors, predicted
* Their noise enters where Vdiff does, so the gain squared from Vdiff
* (onoise over inoise) times 4kT 100 ohm, integrated over the band, is what
* they must add at the output.
setplot previous
let points = length(frequency)
let width = real(frequency[1,points-1] - frequency[0,points-2])
let gain_sq = (onoise_spectrum / inoise_spectrum)^2
let step = (gain_sq[1,points-1] + gain_sq[0,points-2]) / 2 * width
let source_sq = mean(step) * (points - 1) * 4 * 1.380649e-23 * ($temp_c + 273.15) * 100
let predicted = sqrt(source_sq)
set predicted = "$&predicted"

* The sensitivity is the receiver's own, so the source resistors' share is
* taken out of the total and the transmitter's noise is left to its budget.
setplot $integrated
let source_out = sqrt(onoise_total_rsp^2 + onoise_total_rsn^2)
let source_ratio = source_out / $predicted
let out_rms = sqrt(onoise_total^2 - source_out^2) * 1e3
let in_flat = out_rms / $gain_flat
let in_nyquist = out_rms / $gain_nyquist
let source_in = source_out * 1e3 / $gain_flat
let offset_in = $offset_out / $gain_flat
let noise_term = 2 * 7.03 * in_flat
let offset_term = 2 * abs(offset_in)
let sensitivity = noise_term + offset_term

let gain_flat_db = db($gain_flat)
let gain_nyquist_db = db($gain_nyquist)
echo "gain_flat_db = $&gain_flat_db"
echo "gain_nyquist_db = $&gain_nyquist_db"
echo "out_rms_mv = $&out_rms"
echo "in_rms_flat_mv = $&in_flat"
echo "in_rms_nyquist_mv = $&in_nyquist"
echo "source_rms_in_mv = $&source_in"
echo "source_noise_ratio = $&source_ratio"
echo "offset_in_mv = $&offset_in"
let residual = abs(offset_in)
echo "residual_offset_mv = $&residual"
echo "noise_term_mv = $&noise_term"
echo "offset_term_mv = $&offset_term"
echo "sensitivity_mv = $&sensitivity"
set out_rms = "$&out_rms"

* ------------------------------------------------------------------------------
* Noise through the eye opening per unit launch, nominal run only
* ------------------------------------------------------------------------------

* The pulse response of one small bit is sampled at its peak and at every
* bit time from two before it to twelve after it.  The opening per unit launch
* is the peak less the sum of the other samples' magnitudes, with the matched
* launch (1 mV) as the unit.  The mismatched runs skip it, because the chain's
* linear response hardly moves with the seed and the transient costs seconds.
if $nominal = 1
  let stop = 17 * ui
  let tstep = ui / 100
  option klu
  tran $&tstep $&stop
  let pulse = (v(outp) - v(outn) - (v(outp)[0] - v(outn)[0])) / 1m
  meas tran pulse_peak max pulse
  meas tran pulse_at max_at pulse
  let isi = 0
  let k = -2
  while k <= 12
    if k <> 0
      let at = pulse_at + k * $&ui
      meas tran cursor find pulse at=$&at
      let isi = isi + abs(cursor)
    end
    let k = k + 1
  end
  let eye_gain = pulse_peak - isi
  let in_eye = $out_rms / eye_gain
  let noise_term_eye = 2 * 7.03 * in_eye
  echo "eye_gain = $&eye_gain"
  echo "in_rms_eye_mv = $&in_eye"
  echo "noise_term_eye_mv = $&noise_term_eye"
end
.endc
.end
