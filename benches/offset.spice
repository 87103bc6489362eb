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
.include benches/comparator_rest.spice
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

Xdut   padp padn outp outn speed pd iref code0 code1 code2 code3 code4 code5 code6 hold strobe swap cmp vdd 0 raimatch
Cout_p outp 0 30f
Cout_n outn 0 30f

* ------------------------------------------------------------------------------
* Zero crossing of the output
* ------------------------------------------------------------------------------

* Secant steps on the drive from two operating points 10 mV either side of
* zero at the pads.  With the loop closed the output is a slow, nearly linear
* function of the input, so four more steps leave it well under a microvolt.
.control
set drive = -0.02
alter vdiff dc = $drive
op
let out = v(outp) - v(outn)
set out_old = "$&out"
set drive_old = $drive
set drive = 0.02
repeat 5
  alter vdiff dc = $drive
  op
  let out = v(outp) - v(outn)
  let next = ($drive) - out * (($drive) - ($drive_old)) / (out - ($out_old))
  set drive_old = $drive
  set out_old = "$&out"
  set drive = "$&next"
end
let offset = (v(padp) - v(padn)) * 1e3
let residual = out * 1e6
echo "offset_mv = $&offset"
echo "offset_residual_uv = $&residual"
.endc
.end
