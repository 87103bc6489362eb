raimatch HBM zap, unpowered IP
* ==============================================================================
* hbm.spice    HBM zap of PADP to a rail or to PADN
* ==============================================================================

* KLU rather than the default sparse solver, because the offset loop's
* integrator costs the sparse solver many Newton failures (eye2g and hbm at
* tt: the same figures in about a quarter less time)
.option klu

.include ip/raimatch.spice

.param zap=1 vzap=2000

* zap 1 to 4 is PS, NS, PD, ND, and zap 5 and 6 are PADP positive and
* negative against a grounded PADN with both rails floating
.param polarity = {(zap == 1 || zap == 3 || zap == 5) ? 1 : -1}
.param rvss     = {(zap <= 2) ? 1m : 1g}
.param rvdd     = {(zap == 3 || zap == 4) ? 1m : 1g}
.param rpadn    = {(zap >= 5) ? 1m : 1g}

* ------------------------------------------------------------------------------
* HBM source
* ------------------------------------------------------------------------------
* The 100 pF is charged by a step in series with it rather than by an initial
* condition, so the operating point at t = 0 is a true DC solution of the
* unpowered IP.  1.5 uH gives the 2 ns current rise into a short.
Vzap   chg   0     pwl(0 0 0.5n 0 0.6n {polarity*vzap})
Chbm   chg   hc    100p
Rhbm   hc    hr    1.5k
Lhbm   hr    padp  1.5u

* same source into a short, for its rise time
Vref   cref  0     pwl(0 0 0.5n 0 0.6n {polarity*vzap})
Cref   cref  hcr   100p
Rref   hcr   hrr   1.5k
Lref   hrr   hls   1.5u
Vshort hls   0     0

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
* grounded rail or pad at 1 mohm, every other pin floats through 1 Gohm
Rvss   vss    0  {rvss}
Rvdd   vdd    0  {rvdd}
Rpadn  padn   0  {rpadn}
Routp  outp   0  1g
Routn  outn   0  1g
Rspeed speed  0  1g
Rpd    pd     0  1g
Riref  iref   0  1g
Rcode0 code0  0  1g
Rcode1 code1  0  1g
Rcode2 code2  0  1g
Rcode3 code3  0  1g
Rcode4 code4  0  1g
Rcode5 code5  0  1g
Rcode6 code6  0  1g
Rhold  hold   0  1g
Rstrb  strobe 0  1g
Rswap  swap   0  1g
Rcmp   cmp    0  1g
Cop    outp   0  30f
Con    outn   0  30f

Xdut  padp padn outp outn speed pd iref code0 code1 code2 code3 code4 code5 code6 hold strobe swap cmp vdd vss raimatch

.control
save v(padp) v(vdd) v(vss) v(iref) i(vshort)
+    v(xdut.inp) v(xdut.sp) v(xdut.drp) v(xdut.inn) v(xdut.sn) v(xdut.drn)
+    v(xdut.vssc) v(xdut.xclamp.g)

* The run ends 4 us after the zap, because the clamp's release lifts the rail
* again as late as 1.6 us (ss_hot, PS, 4 kV) and the HBM source has given up
* its charge by 3 us at every corner, PS and ND, 2 and 4 kV (6 us runs of this
* bench, schematic).
tran 20p 4u 0 2n

* rest state before the zap
let supply_t0 = abs(v(vdd)[0] - v(vss)[0])
let iref_t0   = abs(v(iref)[0])
echo "supply_t0_v = $&supply_t0"
echo "iref_t0_v = $&iref_t0"

* peak magnitudes and their times, the late supply peak showing the clamp's
* release
let vgs_p  = abs(v(xdut.inp) - v(xdut.sp))
let vgs_n  = abs(v(xdut.inn) - v(xdut.sn))
let supply = abs(v(vdd) - v(vss))
let pad    = abs(v(padp))
let inp    = abs(v(xdut.inp))
wrdata hbm.txt pad inp supply vgs_p vgs_n
meas tran vgs_p_max     max     vgs_p
meas tran vgs_p_time    max_at  vgs_p
meas tran vgs_n_max     max     vgs_n
meas tran vgs_n_time    max_at  vgs_n
meas tran supply_max    max     supply
meas tran supply_time   max_at  supply
meas tran pad_max       max     pad
meas tran pad_time      max_at  pad
meas tran inp_max       max     inp
meas tran inp_time      max_at  inp
meas tran late_max      max     supply  from=50n
meas tran late_time     max_at  supply  from=50n

* gate oxide of the pair at the drain edge and to the body
let vgd_p  = abs(v(xdut.inp) - v(xdut.drp))
let vgd_n  = abs(v(xdut.inn) - v(xdut.drn))
let vgb_p  = abs(v(xdut.inp) - v(xdut.vssc))
let vgb_n  = abs(v(xdut.inn) - v(xdut.vssc))
meas tran vgd_p_max     max     vgd_p
meas tran vgd_p_time    max_at  vgd_p
meas tran vgd_n_max     max     vgd_n
meas tran vgd_n_time    max_at  vgd_n
meas tran vgb_p_max     max     vgb_p
meas tran vgb_p_time    max_at  vgb_p
meas tran vgb_n_max     max     vgb_n
meas tran vgb_n_time    max_at  vgb_n

* larger of the two devices
if vgs_p_max >= vgs_n_max
  let vgs_max  = vgs_p_max
  let vgs_time = vgs_p_time
else
  let vgs_max  = vgs_n_max
  let vgs_time = vgs_n_time
end
if vgd_p_max >= vgd_n_max
  let vgd_max  = vgd_p_max
  let vgd_time = vgd_p_time
else
  let vgd_max  = vgd_n_max
  let vgd_time = vgd_n_time
end
if vgb_p_max >= vgb_n_max
  let vgb_max  = vgb_p_max
  let vgb_time = vgb_p_time
else
  let vgb_max  = vgb_n_max
  let vgb_time = vgb_n_time
end

let vgs_ns    = 1e9*vgs_time
let vgs_p_ns  = 1e9*vgs_p_time
let vgs_n_ns  = 1e9*vgs_n_time
let vgd_ns    = 1e9*vgd_time
let vgd_p_ns  = 1e9*vgd_p_time
let vgd_n_ns  = 1e9*vgd_n_time
let vgb_ns    = 1e9*vgb_time
let vgb_p_ns  = 1e9*vgb_p_time
let vgb_n_ns  = 1e9*vgb_n_time
let supply_ns = 1e9*supply_time
let pad_ns    = 1e9*pad_time
let inp_ns    = 1e9*inp_time
let late_ns   = 1e9*late_time
echo "vgs_peak_v = $&vgs_max"
echo "vgs_peak_time_ns = $&vgs_ns"
echo "vgs_p_peak_v = $&vgs_p_max"
echo "vgs_p_peak_time_ns = $&vgs_p_ns"
echo "vgs_n_peak_v = $&vgs_n_max"
echo "vgs_n_peak_time_ns = $&vgs_n_ns"
echo "vgd_peak_v = $&vgd_max"
echo "vgd_peak_time_ns = $&vgd_ns"
echo "vgd_p_peak_v = $&vgd_p_max"
echo "vgd_p_peak_time_ns = $&vgd_p_ns"
echo "vgd_n_peak_v = $&vgd_n_max"
echo "vgd_n_peak_time_ns = $&vgd_n_ns"
echo "vgb_peak_v = $&vgb_max"
echo "vgb_peak_time_ns = $&vgb_ns"
echo "vgb_p_peak_v = $&vgb_p_max"
echo "vgb_p_peak_time_ns = $&vgb_p_ns"
echo "vgb_n_peak_v = $&vgb_n_max"
echo "vgb_n_peak_time_ns = $&vgb_n_ns"
echo "supply_peak_v = $&supply_max"
echo "supply_peak_time_ns = $&supply_ns"
echo "pad_peak_v = $&pad_max"
echo "pad_peak_time_ns = $&pad_ns"
echo "inp_peak_v = $&inp_max"
echo "inp_peak_time_ns = $&inp_ns"
echo "supply_late_peak_v = $&late_max"
echo "supply_late_peak_time_ns = $&late_ns"

* end state, showing the clamp released and the rail settled
let gate = v(xdut.xclamp.g) - v(vss)
meas tran supply_3u  find supply at=3u
meas tran supply_end find supply at=4u
meas tran gate_end   find gate   at=4u
meas tran pad_end    find pad    at=4u
let supply_drift = abs(supply_end - supply_3u)
echo "supply_end_v = $&supply_end"
echo "supply_drift_v = $&supply_drift"
echo "clamp_gate_end_v = $&gate_end"
echo "pad_end_v = $&pad_end"

* source into the short
let short = abs(i(vshort))
meas tran short_max   max   short
let short_10 = 0.1*short_max
let short_90 = 0.9*short_max
meas tran short_t10 when short=short_10 rise=1
meas tran short_t90 when short=short_90 rise=1
let rise_ns = 1e9*(short_t90 - short_t10)
echo "source_peak_a = $&short_max"
echo "source_rise_ns = $&rise_ns"
.endc
.end
