* ==============================================================================
* ladder.spice    segment currents at the HBM peak, for tools/ladder.py
* ==============================================================================
* Included after the circuit of benches/hbm.spice, so it has no title line.
* Segment k is measured at its core port, between the strap Rsp<k> and the
* core's rails, where only the segment's own devices hang.

.control
save i(lhbm) v(xdut.vddc) v(xdut.vssc)
+    v(xdut.p1c) v(xdut.p2c) v(xdut.p3c) v(xdut.p4c)
+    @r.xdut.rsp1[i] @r.xdut.rsp2[i] @r.xdut.rsp3[i] @r.xdut.rsp4[i]

* The zap current peaks about 5 ns after the step at every corner (hbm bench),
* so the run stops at 12 ns and the tool refuses a peak in its last 2 ns.
tran 10p 12n 0 20p

* pad current, its peak and the 90% point on the rise
let ipad = abs(i(lhbm))
meas tran ipad_peak max    ipad
meas tran t_peak    max_at ipad
let ipad_90 = 0.9*ipad_peak
meas tran t_90      when   ipad=ipad_90 rise=1
echo "ladder_ipad_peak = $&ipad_peak"
echo "ladder_t_peak = $&t_peak"
echo "ladder_t_90 = $&t_90"

* segment voltages to each rail
let vdd1 = v(xdut.p1c) - v(xdut.vddc)
let vdd2 = v(xdut.p2c) - v(xdut.vddc)
let vdd3 = v(xdut.p3c) - v(xdut.vddc)
let vdd4 = v(xdut.p4c) - v(xdut.vddc)
let vss1 = v(xdut.p1c) - v(xdut.vssc)
let vss2 = v(xdut.p2c) - v(xdut.vssc)
let vss3 = v(xdut.p3c) - v(xdut.vssc)
let vss4 = v(xdut.p4c) - v(xdut.vssc)

* segment currents and voltages at the peak and at 90%
meas tran seg1_i_peak   find @r.xdut.rsp1[i] at=t_peak
meas tran seg2_i_peak   find @r.xdut.rsp2[i] at=t_peak
meas tran seg3_i_peak   find @r.xdut.rsp3[i] at=t_peak
meas tran seg4_i_peak   find @r.xdut.rsp4[i] at=t_peak
meas tran seg1_i_90     find @r.xdut.rsp1[i] at=t_90
meas tran seg2_i_90     find @r.xdut.rsp2[i] at=t_90
meas tran seg3_i_90     find @r.xdut.rsp3[i] at=t_90
meas tran seg4_i_90     find @r.xdut.rsp4[i] at=t_90
meas tran seg1_vdd_peak find vdd1 at=t_peak
meas tran seg2_vdd_peak find vdd2 at=t_peak
meas tran seg3_vdd_peak find vdd3 at=t_peak
meas tran seg4_vdd_peak find vdd4 at=t_peak
meas tran seg1_vdd_90   find vdd1 at=t_90
meas tran seg2_vdd_90   find vdd2 at=t_90
meas tran seg3_vdd_90   find vdd3 at=t_90
meas tran seg4_vdd_90   find vdd4 at=t_90
meas tran seg1_vss_peak find vss1 at=t_peak
meas tran seg2_vss_peak find vss2 at=t_peak
meas tran seg3_vss_peak find vss3 at=t_peak
meas tran seg4_vss_peak find vss4 at=t_peak
meas tran seg1_vss_90   find vss1 at=t_90
meas tran seg2_vss_90   find vss2 at=t_90
meas tran seg3_vss_90   find vss3 at=t_90
meas tran seg4_vss_90   find vss4 at=t_90

* Differences are taken here in double precision, because echo keeps only five
* digits of a 5 V node.
let seg1_di     = seg1_i_peak - seg1_i_90
let seg2_di     = seg2_i_peak - seg2_i_90
let seg3_di     = seg3_i_peak - seg3_i_90
let seg4_di     = seg4_i_peak - seg4_i_90
let seg1_dv_vdd = seg1_vdd_peak - seg1_vdd_90
let seg2_dv_vdd = seg2_vdd_peak - seg2_vdd_90
let seg3_dv_vdd = seg3_vdd_peak - seg3_vdd_90
let seg4_dv_vdd = seg4_vdd_peak - seg4_vdd_90
let seg1_dv_vss = seg1_vss_peak - seg1_vss_90
let seg2_dv_vss = seg2_vss_peak - seg2_vss_90
let seg3_dv_vss = seg3_vss_peak - seg3_vss_90
let seg4_dv_vss = seg4_vss_peak - seg4_vss_90
echo "seg1_i_peak = $&seg1_i_peak"
echo "seg2_i_peak = $&seg2_i_peak"
echo "seg3_i_peak = $&seg3_i_peak"
echo "seg4_i_peak = $&seg4_i_peak"
echo "seg1_vdd_peak = $&seg1_vdd_peak"
echo "seg2_vdd_peak = $&seg2_vdd_peak"
echo "seg3_vdd_peak = $&seg3_vdd_peak"
echo "seg4_vdd_peak = $&seg4_vdd_peak"
echo "seg1_vss_peak = $&seg1_vss_peak"
echo "seg2_vss_peak = $&seg2_vss_peak"
echo "seg3_vss_peak = $&seg3_vss_peak"
echo "seg4_vss_peak = $&seg4_vss_peak"
echo "seg1_di = $&seg1_di"
echo "seg2_di = $&seg2_di"
echo "seg3_di = $&seg3_di"
echo "seg4_di = $&seg4_di"
echo "seg1_dv_vdd = $&seg1_dv_vdd"
echo "seg2_dv_vdd = $&seg2_dv_vdd"
echo "seg3_dv_vdd = $&seg3_dv_vdd"
echo "seg4_dv_vdd = $&seg4_dv_vdd"
echo "seg1_dv_vss = $&seg1_dv_vss"
echo "seg2_dv_vss = $&seg2_dv_vss"
echo "seg3_dv_vss = $&seg3_dv_vss"
echo "seg4_dv_vss = $&seg4_dv_vss"

* resistances as simulated: line sections from the pad to p4, and straps
let line1  = @r.xdut.xlp0.r1[resistance]
let line2  = @r.xdut.xlp1.r1[resistance]
let line3  = @r.xdut.xlp2.r1[resistance]
let line4  = @r.xdut.xlp3.r1[resistance]
let strap1 = @r.xdut.rsp1[resistance]
let strap2 = @r.xdut.rsp2[resistance]
let strap3 = @r.xdut.rsp3[resistance]
let strap4 = @r.xdut.rsp4[resistance]
echo "line1_ohm = $&line1"
echo "line2_ohm = $&line2"
echo "line3_ohm = $&line3"
echo "line4_ohm = $&line4"
echo "strap1_ohm = $&strap1"
echo "strap2_ohm = $&strap2"
echo "strap3_ohm = $&strap3"
echo "strap4_ohm = $&strap4"
echo "ladder_done = 1"
.endc
