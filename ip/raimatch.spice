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

.subckt raimatch padp padn outp outn speed iref vdd vss

* pads, met5 area and fringe
Cpadp  padp  vss  100f
Cpadn  padn  vss  100f

* artificial line, positive side
Xlp0  padp  p1   vss  line_section  lsec=0.2n
Xlp1  p1    p2   vss  line_section
Xlp2  p2    p3   vss  line_section
Xlp3  p3    p4   vss  line_section
Xlp4  p4    inp  vss  line_section  lsec=0.2n

* artificial line, negative side
Xln0  padn  n1   vss  line_section  lsec=0.2n
Xln1  n1    n2   vss  line_section
Xln2  n2    n3   vss  line_section
Xln3  n3    n4   vss  line_section
Xln4  n4    inn  vss  line_section  lsec=0.2n

* cells
Xcore   p1 p2 p3 p4 inp n1 n2 n3 n4 inn drp drn sp sn vdd vss  rx_core
Xctle   drp drn sp sn vbn vbc speedb vdd vss                   ctle
Xlim    drn drp outp outn vbn vbc vdd vss                      limiter
Xbias   iref speed speedb vbn vbc vdd vss                      bias
Xclamp  vdd vss                                                clamp

* estimated wire loads
Cw_drp  drp  vss  20f
Cw_drn  drn  vss  20f
Cw_sp   sp   vss  15f
Cw_sn   sn   vss  15f
Cw_vbn  vbn  vss  50f
Cw_vbc  vbc  vss  50f

* offset-cancellation loop, into the CTLE sources
Xloop   outp outn sp sn vbn speedb vss                        offset_loop
.ends raimatch
