res_noise: thermal noise of one res_high_po against sqrt(4kTR)
* ==============================================================================
* res_noise.spice    res_high_po thermal noise check
* ==============================================================================

.option sparse
.param speed=1

* ------------------------------------------------------------------------------
* Resistor under test and a noiseless reference
* ------------------------------------------------------------------------------

* The CTLE load's size, fed by an ideal current source so that the voltage
* noise across it is the resistor's own.
Itest  0     rnode  dc 10u ac 1
XRdut  rnode 0     0  sky130_fd_pr__res_high_po  w=5.73  l=3.2
Iref   0     qnode  dc 10u ac 1
Rquiet qnode 0     250  noisy=0

* corner temperature as a node voltage, in degrees C
Btemp  tnode 0     v=temper
Rtemp  tnode 0     1k

.control
op
let r_ohm = v(rnode) / 10u
let temp_c = v(tnode)
let expected = sqrt(4 * 1.380649e-23 * (temp_c + 273.15) * r_ohm) * 1e9
echo "r_ohm = $&r_ohm"
echo "temp_c = $&temp_c"
echo "expected_nv_rthz = $&expected"

* spot noise at 10 MHz, where the body capacitance is negligible
noise v(rnode) Itest dec 1 10meg 10meg
let density = mean(onoise_spectrum) * 1e9
let ratio = density / op1.expected
echo "density_nv_rthz = $&density"
echo "noise_ratio = $&ratio"

noise v(qnode) Iref dec 1 10meg 10meg
let quiet = mean(onoise_spectrum) * 1e9
echo "quiet_nv_rthz = $&quiet"
.endc
.end
