raimatch pin-to-pin diodes, leakage and capacitance
* ==============================================================================
* cross.spice    leakage and capacitance of the pin-to-pin diodes
* ==============================================================================

.include ip/esd_cross.spice

* leakage, lines at the VDD common mode and 100 mV apart (largest input)
Vlp   lp    0    {vdd+0.05}
Vln   ln    0    {vdd-0.05}
Xleak lp    ln   0    esd_cross

* capacitance, lines at the common mode, driven from the P side
Vcp   cp    0    dc {vdd} ac 1
Vcn   cn    0    dc {vdd}
Xcap  cp    cn   0    esd_cross

.control
op
let leak_p = 1e9*abs(i(vlp))
let leak_n = 1e9*abs(i(vln))
if leak_p >= leak_n
  let leak = leak_p
else
  let leak = leak_n
end
echo "leak_p_na = $&leak_p"
echo "leak_n_na = $&leak_n"
echo "leakage_na = $&leak"

ac lin 1 1g 1g
let omega   = 2*pi*1e9
let c_cross = 1e15*abs(imag(i(vcn)))/omega
let c_total = 1e15*abs(imag(i(vcp)))/omega
let c_vss   = c_total - c_cross
let c_diff  = c_vss + 2*c_cross
echo "c_cross_ff = $&c_cross"
echo "c_vss_ff = $&c_vss"
echo "c_diff_ff = $&c_diff"
.endc
.end
