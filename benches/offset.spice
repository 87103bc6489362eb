offset: input-referred offset of the receiver
* ==============================================================================
* offset.spice    input-referred offset, DC sweep
* ==============================================================================

* KLU rather than the default sparse solver, because the offset loop's
* integrator costs the sparse solver many Newton failures (eye2g and hbm at
* tt: the same figures in about a quarter less time)
.option klu

.include ip/raimatch.spice
.include benches/trim_code.spice
.param speed=1

Vdd    vdd    0  {vdd}
Iref   vdd    iref  50u
Vspd   speed  0  {speed*vdd}
Vpd    pd     0  0

* ------------------------------------------------------------------------------
* Differential source about VDD, 50 ohm a side
* ------------------------------------------------------------------------------

Vdiff  drive  0  0
Ep     srcp   vdd  drive 0  0.5
En     srcn   vdd  drive 0 -0.5
Rsp    srcp   padp  50
Rsn    srcn   padn  50

Xdut   padp padn outp outn speed pd iref code0 code1 code2 code3 code4 code5 code6 vdd 0 raimatch
Cout_p outp 0 30f
Cout_n outn 0 30f

* ------------------------------------------------------------------------------
* Zero crossing of the output
* ------------------------------------------------------------------------------

* Three sweeps close in on the crossing, each across two steps of the one
* before it, so the last steps the pads by 0.2 mV.  The last two windows are
* nearly linear: at tt, seeds 1 and 2 gave 5.219 and 14.438 mV, against
* 5.199 and 14.434 mV from 93 points with the sparse solver.  The first sweep
* spans 60 mV at the pads either way, over six sigma of the offset.
.control
dc Vdiff -0.12 0.12 0.02
let vout = v(outp) - v(outn)
meas dc coarse find v(drive) when vout=0
let low = coarse - 0.02
let high = coarse + 0.02
dc Vdiff $&low $&high 0.002
let vout = v(outp) - v(outn)
meas dc middle find v(drive) when vout=0
let low = middle - 0.002
let high = middle + 0.002
dc Vdiff $&low $&high 0.0004
let vin = v(padp) - v(padn)
let vout = v(outp) - v(outn)
meas dc vin_zero find vin when vout=0
let offset = vin_zero * 1e3
echo "offset_mv = $&offset"
.endc
.end
