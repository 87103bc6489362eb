trim: trim DAC referred to the pads
* ==============================================================================
* trim.spice    trim DAC step, range and carries at the pads
* ==============================================================================

* KLU, as in the other operating-point benches
.option klu

.include ip/raimatch.spice
.include benches/trim_code.spice
.param speed=1

Vdd    vdd    0  {vdd}
Iref   vdd    iref  50u
Vspd   speed  0  {speed*vdd}
Vpd    pd     0  0

* ------------------------------------------------------------------------------
* Nulling source, 50 ohm a side
* ------------------------------------------------------------------------------

* The drive follows the CTLE output with a gain of 1e4, so each operating point
* sits at the pad voltage that cancels the DAC at that code.  A wider input
* lowers DRP, so the loop is negative.
Edrive drive  0     drp   drn  1e4
Ep     srcp   vdd   drive 0    0.5
En     srcn   vdd   drive 0   -0.5
Rsp    srcp   padp  50
Rsn    srcn   padn  50

* ------------------------------------------------------------------------------
* Line, core, CTLE, bias and DAC as placed in raimatch
* ------------------------------------------------------------------------------

Cpadp  padp  0  100f
Cpadn  padn  0  100f

Xlp0  padp  p1   0  line_section  part=0.5
Xlp1  p1    p2   0  line_section
Xlp2  p2    p3   0  line_section
Xlp3  p3    p4   0  line_section
Xlp4  p4    inp  0  line_section  part=0.5
Xln0  padn  n1   0  line_section  part=0.5
Xln1  n1    n2   0  line_section
Xln2  n2    n3   0  line_section
Xln3  n3    n4   0  line_section
Xln4  n4    inn  0  line_section  part=0.5

Rsp1    p1    p1c    {r_strap_p1}
Rsp2    p2    p2c    {r_strap_p2}
Rsp3    p3    p3c    {r_strap_p3}
Rsp4    p4    p4c    {r_strap_p4}
Rsn1    n1    n1c    {r_strap_n1}
Rsn2    n2    n2c    {r_strap_n2}
Rsn3    n3    n3c    {r_strap_n3}
Rsn4    n4    n4c    {r_strap_n4}
Rsvdd   vddc  vdd    {r_strap_vdd}
Rsvss   vssc  0      {r_strap_vss}
Rctvdd  vdd   vddct  {r_ctle_vdd}
Rctvss  vssct 0      {r_ctle_vss}

Xcore  p1c p2c p3c p4c inp n1c n2c n3c n4c inn drp drn sp sn vddc vssc  rx_core
Xctle  drp drn sp sn vbn vbc speedb vddct vssct                  ctle
Xbias  iref speed pd speedb pdb vbn vbc vdd 0                    bias
Xdac   sp sn code0 code1 code2 code3 code4 code5 code6 vbn speedb pdb vdd 0  trim_dac

* ------------------------------------------------------------------------------
* Step, range and carries
* ------------------------------------------------------------------------------

.control
* Every operating point opens a new plot, so each null is kept as a string.
foreach code 0 31 32 63 64 127
  alter vcode dc = $code
  op
  let null = (v(padp) - v(padn)) * 1e3
  set null$code = "$&null"
end

let lsb = ($null0 - $null127) / 127
let range_low = $null0 - $null63
let range_high = $null63 - $null127
let range = min(range_low, range_high)

* steps at the two major carries, in LSB
* The carry from 95 to 96 moves the same units as that from 31 to 32, with
* bit 6 held on, so it is not run again.
let carries = vector(2)
let carries[0] = ($null31 - $null32) / lsb
let carries[1] = ($null63 - $null64) / lsb
let smallest = minimum(carries)
let largest = maximum(carries)
let carry_32 = carries[0]
let carry_64 = carries[1]

echo "lsb_mv = $&lsb"
echo "range_mv = $&range"
echo "range_low_mv = $&range_low"
echo "range_high_mv = $&range_high"
echo "carry_min_lsb = $&smallest"
echo "carry_max_lsb = $&largest"
echo "carry_32_lsb = $&carry_32"
echo "carry_64_lsb = $&carry_64"
echo "null_63_mv = $null63"
echo "null_64_mv = $null64"
.endc
.end
