loop: offset-cancellation loop gain, broken at the filter input
* ==============================================================================
* loop.spice    offset-loop gain and phase margin
* ==============================================================================

.include ip/raimatch.spice
.param speed=1

Vdd    vdd    0  {vdd}
Iref   vdd    iref  50u
Vspd   speed  0  {speed*vdd}
Vpd    pd     0  0

* idle input, 50 ohm a side to VDD
Rsp    vdd  padp  50
Rsn    vdd  padn  50

* ------------------------------------------------------------------------------
* Receiver, wired as the top level wires it
* ------------------------------------------------------------------------------

* The top level closes the loop inside its own subcircuit, so the cells are
* placed here again with the loop's sense input brought out to the break.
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

Xcore   p1 p2 p3 p4 inp n1 n2 n3 n4 inn drp drn sp sn vdd 0  rx_core
Xctle   drp drn sp sn vbn vbc speedb vdd 0                   ctle
Xlim    drn drp outp outn vbn vbc vdd 0                      limiter
Xbias   iref speed pd speedb pdb vbn vbc vdd 0             bias
Xclamp  vdd 0                                                clamp
Xloop   senp senn sp sn vbn speedb pdb 0 vdd vssl            offset_loop
Rlvss   vssl  0  {r_loop_vss}

Cw_drp  drp  0  20f
Cw_drn  drn  0  20f
Cw_sp   sp   0  15f
Cw_sn   sn   0  15f
Cw_vbn  vbn  0  50f
Cw_vbc  vbc  0  50f
Cout_p  outp 0  30f
Cout_n  outn 0  30f

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------

* The inductors carry the closed loop's DC to the filter input and open at
* every frequency of the sweep. The capacitors drive the filter input
* differentially with the test signal.
Lbp    outp   senp  1e9
Lbn    outn   senn  1e9
Cbp    injp   senp  1
Cbn    injn   senn  1
Vinjp  injp   0  dc 0  ac  0.5
Vinjn  injn   0  dc 0  ac -0.5

* ------------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------------

.control
op
let offset = (v(outp) - v(outn)) * 1e3
echo "offset_out_mv = $&offset"
let ui_s = 1e-9 / (1 + v(speed) / v(vdd))
set ui = $&ui_s
ac dec 40 1 1g
let loop = -(v(outp) - v(outn)) / (v(senp) - v(senn))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=10
meas ac unity_gain_hz when loop_db=0 fall=1
let pole_db = dc_gain_db - 3
meas ac pole_hz when loop_db=$&pole_db fall=1
meas ac loop_deg_u find loop_deg at=unity_gain_hz
meas ac dc_deg find loop_deg at=10
let phase_margin = 180 + loop_deg_u

* A loop that feeds back positively at DC is unstable whatever its phase at
* the crossing, so its margin is printed below zero.
if abs(dc_deg) > 90
  let phase_margin = loop_deg_u - 180
end
let unity_khz = unity_gain_hz / 1e3
echo "dc_loop_gain_db = $&dc_gain_db"
echo "unity_gain_hz = $&unity_gain_hz"
echo "unity_gain_khz = $&unity_khz"
echo "phase_margin_deg = $&phase_margin"
let tau = 1e6 / (2 * pi * pole_hz)
echo "filter_tau_us = $&tau"

* droop over PRBS7's longest run, seven bits, from the one-pole corner
let droop = 100 * (1 - exp(-2 * pi * unity_gain_hz * 7 * $ui))
echo "droop_pct = $&droop"
.endc
.end
