powerdown: VDD current and parked levels with PD high
* ==============================================================================
* powerdown.spice    supply current and parked levels in power-down
* ==============================================================================

.include ip/raimatch.spice
.include build/flow/logic_pd_current.spice
.include benches/trim_code.spice
.include benches/comparator_rest.spice
.param speed=1

* ------------------------------------------------------------------------------
* Supply, mode and reference
* ------------------------------------------------------------------------------

* PD comes from its own source, so its gate current stays out of I(vdd). The
* host has stopped IREF, which leaves the pin to the IP.
Vdd   vdd    0      {vdd}
Rsph  vdd    speed  {speed > 0.5 ? 1k : 1t}
Rspl  speed  0      {speed > 0.5 ? 1t : 1k}
Vpdh  pdh    0      {vdd}
Rpd   pdh    pd     1k
Iref  vdd    iref   0

* calibration logic
* The logic runs in Icarus, not here, so its current with PD high and CLK at
* 50 MHz, from the routed netlist's power (make flow), is drawn from VDD.
Ilogic vdd   0      {logic_pd_current}

* idle input, 50 ohm a side to VDD
Rsp   vdd    padp   50
Rsn   vdd    padn   50

Xdut  padp  padn  outp  outn  speed  pd  iref  code0  code1  code2  code3  code4  code5  code6  hold  strobe  swap  cmp  vdd  0  raimatch
Cop   outp  0  30f
Con   outn  0  30f

.save i(vdd) v(vdd) v(outp) v(outn) v(iref) v(xdut.vbn) v(xdut.vbc) v(xdut.pdb)

* ------------------------------------------------------------------------------
* Current from a transient
* ------------------------------------------------------------------------------

* A failed operating point would pass silently into the transient, so the
* current is averaged over its last 10 us, by when the loop's filter nodes
* have charged to the parked outputs through 500 kohm and about 9 pF
* (4.5 us) more than four times over.
.control
tran 10n 30u 0 200n
meas tran supply_a avg i(vdd) from=20u to=30u
meas tran vdd_v    avg v(vdd) from=20u to=30u
meas tran outp_v   avg v(outp) from=20u to=30u
meas tran outn_v   avg v(outn) from=20u to=30u
meas tran iref_v   avg v(iref) from=20u to=30u
meas tran vbn_v    avg v(xdut.vbn) from=20u to=30u
meas tran vbc_v    avg v(xdut.vbc) from=20u to=30u
meas tran pdb_v    avg v(xdut.pdb) from=20u to=30u
let current = -supply_a * 1e6
let park = 1e3 * (vdd_v - (outp_v + outn_v) / 2)
echo "current_ua = $&current"
echo "outp_park_v = $&outp_v"
echo "outn_park_v = $&outn_v"
echo "park_below_vdd_mv = $&park"
echo "iref_pd_v = $&iref_v"
echo "vbn_pd_v = $&vbn_v"
echo "vbc_pd_v = $&vbc_v"
echo "pdb_pd_v = $&pdb_v"
.endc
.end
