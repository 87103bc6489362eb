seeded_noise: PRBS7 at 2 Gb/s, small launch, seeded noise at the pads
* ==============================================================================
* seeded_noise.spice    small launch with seeded pad noise
* ==============================================================================

.include ip/raimatch.spice
.include benches/trim_code.spice
.include benches/comparator_rest.spice
.include benches/channel.spice
.include build/noise_check/prbs7_2g_long.spice
.param speed=1
.param chunk=1

* launch and noise level
* noise_uv is twice the input-referred rms of the psr bench's noise run at tt, 2 Gb/s
* (0.394 mV at the pads), because the matched pads see half of the series
* source.  The 5.5 mV launch puts the clean eye near Q = 3 against the bench's
* output rms, where the predicted bit error ratio is near 1e-3.
.param swing=0.0055
.param noise_uv=787

* the record runs eight unit intervals past the stimulus's last bit
.csparam stop = {long_stop + 4n}

* supply, mode and reference
Vdd   vdd    0      {vdd}
Rsph  vdd    speed  {speed > 0.5 ? 1k : 1t}
Rspl  speed  0      {speed > 0.5 ? 1t : 1k}
Rpd   pd     0      1k
Iref  vdd    iref   50u

* launch, scaled from the PRBS source's 400 mV open-circuit wave
Xsrc  txp  txn  vdd  prbs7_2g_long
Elp   lp   vdd  txp  vdd  {swing / 0.4}
Eln   ln   vdd  txn  vdd  {swing / 0.4}
Rlp   lp   chp  50
Rln   ln   chn  50
Xch   chp  chn  rxp  rxn  0  channel

* ------------------------------------------------------------------------------
* Seeded noise at the pads
* ------------------------------------------------------------------------------

* Gaussian values held for 50 ps, then one pole at 2/pi of the bit rate, so
* the noise bandwidth equals the bit rate.  noise_uv is the rms of the series
* source, open circuit like swing, so the matched pads see about half of it.
* The held values' rms is noise_uv times sqrt(1 / (2 ts rate)) = sqrt(5).
* signoff fixes the seed of every run, so each chunk takes its own source, and
* chunk 0 is the clean run.  The four sources draw from one stream in a fixed
* order, so their sequences are independent and the same in every run.
.param held = {noise_uv * 1e-6 * sqrt(5)}
Vraw1 raw1   0     dc 0 trrandom(2 50p 0 {held} 0)
Vraw2 raw2   0     dc 0 trrandom(2 50p 0 {held} 0)
Vraw3 raw3   0     dc 0 trrandom(2 50p 0 {held} 0)
Vraw4 raw4   0     dc 0 trrandom(2 50p 0 {held} 0)
Bsel  raw    0     v = chunk == 0 ? 0 : chunk == 1 ? v(raw1) : chunk == 2 ? v(raw2) : chunk == 3 ? v(raw3) : v(raw4)
Rflt  raw    flt   1k
Cflt  flt    0     125f
Enp   padp   rxp   flt 0  0.5
Enn   padn   rxn   flt 0 -0.5

Xdut  padp  padn  outp  outn  speed  pd  iref  code0  code1  code2  code3  code4  code5  code6  hold  strobe  swap  cmp  vdd  0  raimatch
Cop   outp  0  30f
Con   outn  0  30f

.save v(outp) v(outn) v(flt)

.control
tran 10p $&stop 0 10p
let diff = v(outp) - v(outn)
wrdata eye.txt diff
wrdata pad_noise.txt v(flt)
.endc
.end
