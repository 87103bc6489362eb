offset: input-referred offset of the receiver
* ==============================================================================
* offset.spice    input-referred offset, DC sweep
* ==============================================================================

.include ip/raimatch.spice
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

Xdut   padp padn outp outn speed pd iref vdd 0 raimatch
Cout_p outp 0 30f
Cout_n outn 0 30f

* ------------------------------------------------------------------------------
* Zero crossing of the output
* ------------------------------------------------------------------------------

* A coarse sweep finds the crossing, and a fine sweep around it steps the
* pads by 20 uV across the steep part of the transfer.
.control
dc Vdiff -0.3 0.3 0.002
let vin = v(padp) - v(padn)
let vout = v(outp) - v(outn)
meas dc coarse find v(drive) when vout=0
let low = coarse - 0.004
let high = coarse + 0.004
dc Vdiff $&low $&high 0.00004
let vin = v(padp) - v(padn)
let vout = v(outp) - v(outn)
meas dc vin_zero find vin when vout=0
let offset = vin_zero * 1e3
echo "offset_mv = $&offset"
.endc
.end
