* ==============================================================================
* raimatch.spice    raimatch top level, cells, line and wire loads
* ==============================================================================

.include esd_segment.spice
.include line_section.spice
.include rx_core.spice
.include ctle.spice
.include limiter.spice
.include bias.spice
.include clamp.spice
.include offset_loop.spice
.include esd_cross.spice
.include trim_dac.spice
.include cal_comparator.spice

* strap resistances of the drawn core, clamp, CTLE and offset loop, written by
* their layout scripts (make layout)
.include ../build/layout/rx_core_straps.spice
.include ../build/layout/clamp_straps.spice
.include ../build/layout/ctle_straps.spice
.include ../build/layout/offset_loop_straps.spice

* line node capacitance
* Every line section takes its L from this.  A segment with its drawn wiring
* is 262 fF at tt on the extraction (line at VDD), and the sections add a
* tenth of the node.  Any further load on the line nodes adds its share here.
.param cnode_line = 291f

.subckt raimatch padp padn outp outn speed pd iref code0 code1 code2 code3 code4 code5 code6
+                hold strobe swap cmp vdd vss

* pads, met5 area and fringe
Cpadp  padp  vss  100f
Cpadn  padn  vss  100f

* pin-to-pin diodes at the pads
* The cell is not drawn, so its contacts and well are placed here as an
* estimate at the kit's figures.  Each direction passes 66 licon on p+
* (8.86 ohm) and 66 on the n+ taps (2.80 ohm) with the mcon and via1 above
* them (0.40 ohm), and about 0.5 um of n-well (950 ohm/sq) under 16 um of
* finger edge between the anodes and the taps (30 ohm), 42.06 ohm in all,
* split between the two ports.
Rxp    padp  xp   21.03
Rxn    padn  xn   21.03
Xcross xp    xn   vss    esd_cross

* artificial line, positive side
Xlp0  padp  p1   vss  line_section  part=0.5
Xlp1  p1    p2   vss  line_section
Xlp2  p2    p3   vss  line_section
Xlp3  p3    p4   vss  line_section
Xlp4  p4    inp  vss  line_section  part=0.5

* artificial line, negative side
Xln0  padn  n1   vss  line_section  part=0.5
Xln1  n1    n2   vss  line_section
Xln2  n2    n3   vss  line_section
Xln3  n3    n4   vss  line_section
Xln4  n4    inn  vss  line_section  part=0.5

* straps of the drawn core (design-review case S4)
* The extraction is capacitance only, so the resistance of each segment's
* discharge path (line strap, body ties and rails inside the core) sits between
* the line node and the core's port, and the rails from the core to the clamp
* between the core's vdd and vss and the clamp's.
Rsp1    p1    p1c    {r_strap_p1}
Rsp2    p2    p2c    {r_strap_p2}
Rsp3    p3    p3c    {r_strap_p3}
Rsp4    p4    p4c    {r_strap_p4}
Rsn1    n1    n1c    {r_strap_n1}
Rsn2    n2    n2c    {r_strap_n2}
Rsn3    n3    n3c    {r_strap_n3}
Rsn4    n4    n4c    {r_strap_n4}
Rsvdd   vddc  vdd    {r_strap_vdd}
Rsvss   vssc  vss    {r_strap_vss}

* the drawn clamp's own bars, buses, straps and contacts, from each port down to
* its diffusion
Rcvdd   vdd   vddk   {r_clamp_vdd}
Rcvss   vssk  vss    {r_clamp_vss}

* the drawn CTLE's rails, from its ports to the tails' sources and the loads' heads
Rctvdd  vdd   vddct  {r_ctle_vdd}
Rctvss  vssct vss    {r_ctle_vss}

* cells
Xcore   p1c p2c p3c p4c inp n1c n2c n3c n4c inn drp drn sp sn vddc vssc  rx_core
Xctle   drp drn sp sn vbn vbc speedb vddct vssct               ctle
Xlim    drn drp outp outn vbn vbc vdd vss                      limiter
Xbias   iref speed pd speedb pdb vbn vbc vdd vss             bias
Xclamp  vddk vssk                                              clamp

* estimated wire loads
* The drawn core's extraction holds the wiring inside it. These stand for the
* routing that is not drawn, from the core to the CTLE and the bias lines.
Cw_drp  drp  vss  20f
Cw_drn  drn  vss  20f
Cw_sp   sp   vss  15f
Cw_sn   sn   vss  15f
Cw_vbn  vbn  vss  50f
Cw_vbc  vbc  vss  50f

* offset-cancellation loop, into the CTLE sources, with the drawn loop's tail
* contacts and ring from its sources to its vss port
Rlvss   vssl  vss    {r_loop_vss}
Xloop   outp outn sp sn vbn speedb pdb hold vdd vssl          offset_loop

* offset trim into the CTLE sources
Xdac    sp sn code0 code1 code2 code3 code4 code5 code6 vbn speedb pdb vdd vss  trim_dac

* calibration comparator on the limiter outputs, clocked only while the
* logic searches
Xcmp    outp outn strobe swap cmp vdd vss                      cal_comparator
.ends raimatch
