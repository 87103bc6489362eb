raimatch supply ramp
* ==============================================================================
* ramp.spice    10 us power-up ramp against the rail clamp
* ==============================================================================

.include ip/raimatch.spice
.include benches/trim_code.spice

.param speed=1

* supply and reference
Vramp  vsrc   0     pwl(0 0 1u 0 11u {vdd})
Rsrc   vsrc   vdd   0.5
Vspd   spd    0     pwl(0 0 1u 0 11u {speed*vdd})
Rspd   spd    speed 1k
Rpd    pd     0     1k
Iref   vdd    iref  pwl(0 0 1u 0 11u 50u)

* pads idle at the common mode
Rpadp  padp   vdd   50
Rpadn  padn   vdd   50
Cop    outp   0     30f
Con    outn   0     30f

Xdut  padp padn outp outn speed pd iref code0 code1 code2 code3 code4 code5 code6 hold strobe swap cmp vdd 0 raimatch

.control
* The clamp current is read in the clamp's own VDD strap, because the drawn
* clamp's devices are renumbered in its extraction.  It holds the decoupling
* gates' charging current too, about C dV/dt, so it bounds the clamp device's
* current from above.
save @r.xdut.rcvdd[i] v(vdd) v(xdut.xclamp.g)
tran 5n 13u 0 20n
let clamp = abs(@r.xdut.rcvdd[i])
meas tran clamp_max max clamp
meas tran gate_max max v(xdut.xclamp.g)
echo "clamp_peak_a = $&clamp_max"
echo "clamp_gate_peak_v = $&gate_max"
.endc
.end
