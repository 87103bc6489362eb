tail_z: CTLE tail impedance at 100 MHz
* ==============================================================================
* tail_z.spice    CTLE tail impedance at 100 MHz
* ==============================================================================

.include ip/raimatch.spice
.param speed=1

Vdd    vdd    0  {vdd}
Iref   vdd    iref  50u
Vspd   speed  0  {speed*vdd}
Vpd    pd     0  0

* Input pair held at its bias, cut from the tails above DC by 1 H so that
* only the tail side of SP and SN is seen.
Xcore  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd drp drn pairp pairn vdd 0  rx_core
Lcutp  pairp  sp  1
Lcutn  pairn  sn  1

Xctle  drp drn sp sn vbn vbc speedb vdd 0   ctle
Xbias  iref speed pd speedb pdb vbn vbc vdd 0  bias
Xlim   drn drp outp outn vbn vbc vdd 0      limiter
Cout_p outp 0 30f
Cout_n outn 0 30f

Cw_drp  drp  0  20f
Cw_drn  drn  0  20f
Cw_sp   sp   0  15f
Cw_sn   sn   0  15f
Cw_vbn  vbn  0  50f
Cw_vbc  vbc  0  50f

* common-mode drive, so RS and CS carry nothing
Itestp  0  sp  dc 0 ac 1
Itestn  0  sn  dc 0 ac 1

.control
foreach s 1 0
  alterparam speed = $s
  reset
  ac lin 1 100meg 100meg
  let zp = mag(v(sp)) / 1e3
  let zn = mag(v(sn)) / 1e3
  let cp = imag(1 / v(sp)) / (2 * pi * 100e6) * 1e15
  let cn = imag(1 / v(sn)) / (2 * pi * 100e6) * 1e15
  echo "speed = $s"
  echo "tail_z_p_kohm = $&zp"
  echo "tail_z_n_kohm = $&zn"
  echo "tail_c_p_ff = $&cp"
  echo "tail_c_n_ff = $&cn"
end
.endc
.end
