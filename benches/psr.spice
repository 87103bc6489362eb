psr: 100 MHz VDD ripple at the differential output
* ==============================================================================
* psr.spice    supply ripple at the differential output
* ==============================================================================

.include ip/raimatch.spice
.param speed=1

* ------------------------------------------------------------------------------
* Supply with ripple, quiet source reference
* ------------------------------------------------------------------------------

Vdd    vdd    0  dc {vdd} ac 1
Vquiet quiet  0  dc {vdd}
Iref   vdd    iref  50u

* SPEED is driven from the rippling rail when high, as a local gate would.
Vspd   spd    0  dc {speed*vdd} ac {speed}
Rspd   spd    speed  1k
Rpd    pd     0      1k

* ------------------------------------------------------------------------------
* Idle input and load
* ------------------------------------------------------------------------------

* The remote transmitter does not carry this rail, so the 50 ohm sources
* return to the quiet reference at VDD's DC level.
Rsp    quiet  padp  50
Rsn    quiet  padn  50

Xdut   padp padn outp outn speed pd iref vdd 0 raimatch
Cout_p outp 0 30f
Cout_n outn 0 30f

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
op
let offset = (v(outp) - v(outn)) * 1e3
let offset_ctle = (v(xdut.drp) - v(xdut.drn)) * 1e3
let offset_stage1 = (v(xdut.xlim.ap) - v(xdut.xlim.an)) * 1e3
let offset_stage2 = (v(xdut.xlim.bp) - v(xdut.xlim.bn)) * 1e3
echo "offset_out_mv = $&offset"
echo "offset_ctle_mv = $&offset_ctle"
echo "offset_stage1_mv = $&offset_stage1"
echo "offset_stage2_mv = $&offset_stage2"

* ripple at each stage, differential, relative to the VDD ripple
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
.endc
.end
