raimatch operating point
.include ip/raimatch.spice
.param speed=1
Vdd   vdd  0  {vdd}
Vspd  speed 0  {speed*vdd}
Iref  vdd  iref  50u
Vpp   padp vdd 0
Vpn   padn vdd 0
Xdut  padp padn outp outn speed iref vdd 0 raimatch
Cop outp 0 30f
Con outn 0 30f
.control
op
print i(vdd) v(xdut.vbn) v(xdut.vbc) v(xdut.sp) v(xdut.drp) v(xdut.xlim.ap) v(outp) v(outn)
let idd = -i(vdd)
echo "idd_ma = $&idd"
.endc
.end
