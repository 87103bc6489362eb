raimatch supply ramp
* ==============================================================================
* ramp.spice    10 us power-up ramp against the rail clamp
* ==============================================================================

.include ip/raimatch.spice

.param speed=1

* supply and reference
Vramp  vsrc   0     pwl(0 0 1u 0 11u {vdd})
Rsrc   vsrc   vdd   0.5
Vspd   spd    0     pwl(0 0 1u 0 11u {speed*vdd})
Rspd   spd    speed 1k
Iref   vdd    iref  pwl(0 0 1u 0 11u 50u)

* pads idle at the common mode
Rpadp  padp   vdd   50
Rpadn  padn   vdd   50
Cop    outp   0     30f
Con    outn   0     30f

Xdut  padp padn outp outn speed iref vdd 0 raimatch

.control
* The clamp current is read from the device itself.  The probe holds only while
* the clamp stays schematic, and a renamed device stops the run with an error.
save @m.xdut.xclamp.xmc.msky130_fd_pr__nfet_01v8[id] v(vdd) v(xdut.xclamp.g)
tran 5n 13u 0 20n
let clamp = abs(@m.xdut.xclamp.xmc.msky130_fd_pr__nfet_01v8[id])
meas tran clamp_max max clamp
meas tran gate_max max v(xdut.xclamp.g)
echo "clamp_peak_a = $&clamp_max"
echo "clamp_gate_peak_v = $&gate_max"
.endc
.end
