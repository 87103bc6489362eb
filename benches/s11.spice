raimatch return loss
* ==============================================================================
* s11.spice    pad impedance matrix for the return loss
* ==============================================================================

.include ip/raimatch.spice
.include benches/trim_code.spice
.include benches/comparator_rest.spice

.param speed=1
.param pd=0

* supply, mode and reference
* The host stops IREF while PD is high.
Vdd    vdd    0     {vdd}
Vspd   speed  0     {speed*vdd}
Vpd    pd     0     {pd*vdd}
Iref   vdd    iref  {50u*(1-pd)}

* One pad at a time is driven by a 1 A AC current while the other floats, so
* each pad's voltages give one column of the 2x2 impedance matrix.  The pads
* sit at VDD through the termination, so no DC current flows.  A last pair of
* runs drives both pads for the common-mode impedance at 1 Hz and 100 MHz.
Ipadp  0  padp  dc 0  ac 1
Ipadn  0  padn  dc 0  ac 0

Cop    outp   0     30f
Con    outn   0     30f

Xdut  padp padn outp outn speed pd iref code0 code1 code2 code3 code4 code5 code6 hold strobe swap cmp vdd 0 raimatch

.control
save v(padp) v(padn)
ac dec 100 10meg 6g
wrdata z_padp.txt v(padp) v(padn)

alter @ipadp[acmag] = 0
alter @ipadn[acmag] = 1
ac dec 100 10meg 6g
wrdata z_padn.txt v(padp) v(padn)

* common-mode input impedance, both pads driven together (2 A in all)
alter @ipadp[acmag] = 1
ac lin 1 1 1
let zcm_dc = mag(v(padp)) / 2
echo "zcm_dc_ohm = $&zcm_dc"
ac lin 1 100meg 100meg
let zcm_100m = mag(v(padp)) / 2
echo "zcm_100m_ohm = $&zcm_100m"
.endc
.end
