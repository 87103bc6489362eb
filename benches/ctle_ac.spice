ctle_ac: CTLE peaking with SPEED toggled at the CTLE alone
* ==============================================================================
* ctle_ac.spice    CTLE peaking, tails and switch set apart
* ==============================================================================

.include ip/raimatch.spice
.param tails=1 switch=0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd    vdd    0  {vdd}
Vquiet quiet  0  {vdd}
Iref   vdd    iref  50u
Vspd   spd    0  {tails*vdd}
Rspd   spd    speed  1k
Vpd    pd     0  0
Vsw    swg    0  {switch*vdd}
Rsw    swg    speedb 1k

* ------------------------------------------------------------------------------
* Front end without the bias's own SPEEDB
* ------------------------------------------------------------------------------

Vin    drive  0  dc 0 ac 1
Ep     srcp   quiet  drive 0  0.5
En     srcn   quiet  drive 0 -0.5
Rsp    srcp   padp   50
Rsn    srcn   padn   50

Cpadp  padp  0  100f
Cpadn  padn  0  100f
Xlp0   padp  p1   0  line_section  part=0.5
Xlp1   p1    p2   0  line_section
Xlp2   p2    p3   0  line_section
Xlp3   p3    p4   0  line_section
Xlp4   p4    inp  0  line_section  part=0.5
Xln0   padn  n1   0  line_section  part=0.5
Xln1   n1    n2   0  line_section
Xln2   n2    n3   0  line_section
Xln3   n3    n4   0  line_section
Xln4   n4    inn  0  line_section  part=0.5

Xcore  p1 p2 p3 p4 inp n1 n2 n3 n4 inn drp drn sp sn vdd 0  rx_core
Xctle  drp drn sp sn vbn vbc speedb vdd 0                   ctle
Xlim   drn drp outp outn vbn vbc vdd 0                      limiter
Xbias  iref speed pd bias_speedb pdb vbn vbc vdd 0        bias
Cout_p outp 0 30f
Cout_n outn 0 30f

Cw_drp  drp  0  20f
Cw_drn  drn  0  20f
Cw_sp   sp   0  15f
Cw_sn   sn   0  15f
Cw_vbn  vbn  0  50f
Cw_vbc  vbc  0  50f

* ------------------------------------------------------------------------------
* Peaking, CTLE gain from INP-INN to DRP-DRN
* ------------------------------------------------------------------------------

.control
op
let vds_pair = v(drp) - v(sp)
let vdsat_pair = @m.xcore.xmip.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let headroom = vds_pair - vdsat_pair
let vds_tail = v(xctle.tp)
let vdsat_tail = @m.xctle.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
let vds_casc = v(sp) - v(xctle.tp)
let vdsat_casc = @m.xctle.xmcp.msky130_fd_pr__nfet_01v8[vdsat]
let gm_pair = @m.xcore.xmip.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_pair = @m.xcore.xmip.msky130_fd_pr__nfet_01v8_lvt[id]
print vds_pair vdsat_pair vds_tail vdsat_tail vds_casc vdsat_casc gm_pair id_pair
echo "pair_headroom_v = $&headroom"

* Tails from the bias cell, switch from its own source. The two mixed cases
* show the switch alone moving the differential peaking.
foreach t 1 0
  foreach s 0 1
    alterparam tails = $t
    alterparam switch = $s
    reset
    ac dec 40 10meg 10g
    let h = db((v(drp) - v(drn)) / (v(inp) - v(inn)))
    meas ac g_low  find h at=10meg
    meas ac g_500m find h at=500meg
    meas ac g_1g   find h at=1g
    let p500 = g_500m - g_low
    let p1g  = g_1g - g_low
    let case = $t * 10 + $s
    if case = 10
      echo "gain_low_2g_db = $&g_low"
      echo "peaking_1g_2g_db = $&p1g"
      echo "peaking_500m_2g_db = $&p500"
    end
    if case = 11
      echo "peaking_500m_2g_switch_on_db = $&p500"
    end
    if case = 0
      echo "peaking_500m_1g_switch_off_db = $&p500"
    end
    if case = 1
      echo "gain_low_1g_db = $&g_low"
      echo "peaking_500m_1g_db = $&p500"
      echo "peaking_1g_1g_db = $&p1g"
    end
  end
end
.endc
.end
