clamp_zap: HBM pulse into VDD of the unpowered rail clamp
* ==============================================================================
* clamp_zap.spice    2.6 A HBM pulse across the rail clamp alone
* ==============================================================================

.include ip/clamp.spice
.include build/layout/clamp_straps.spice

.param vzap=4000

* ------------------------------------------------------------------------------
* HBM source
* ------------------------------------------------------------------------------
* The network of the hbm bench, charged to 4 kV, which peaks at 2.6 A into a
* short with a 2 ns rise.  Vsense reads the current that enters the rail.
Vzap   chg   0     pwl(0 0 0.5n 0 0.6n {vzap})
Chbm   chg   hc    100p
Rhbm   hc    hr    1.5k
Lhbm   hr    hz    1.5u
Vsense hz    vdd   0

* ------------------------------------------------------------------------------
* Clamp with its drawn straps
* ------------------------------------------------------------------------------
Rvss   vss   0     1m
Rcvdd  vdd   vddk  {r_clamp_vdd}
Rcvss  vssk  vss   {r_clamp_vss}
Xdut   vddk  vssk  clamp

.control
save v(vdd) v(vss) i(vsense) v(xdut.g)
tran 20p 4u 0 2n

* rest state and peaks
let supply = v(vdd) - v(vss)
let supply_t0 = abs(supply[0])
echo "supply_t0_v = $&supply_t0"
meas tran supply_max  max     supply
meas tran supply_time max_at  supply
meas tran late_max    max     supply  from=50n
meas tran current_max max     i(vsense)
meas tran gate_max    max     v(xdut.g)
let supply_ns = 1e9*supply_time
echo "supply_peak_v = $&supply_max"
echo "supply_peak_time_ns = $&supply_ns"
echo "supply_late_peak_v = $&late_max"
echo "zap_peak_a = $&current_max"
echo "clamp_gate_peak_v = $&gate_max"

* end state, clamp released
meas tran supply_end find supply at=4u
echo "supply_end_v = $&supply_end"
.endc
.end
