* ==============================================================================
* line_section.spice    lumped section of the ESD artificial line
* ==============================================================================

.subckt line_section a b vss cnode={cnode_line} part=1 z0=50 q=10 fq=2g

* Model of the spiral between two segments, never drawn.  A full section is
* L = z0^2 cnode for the node capacitance cnode, and the half sections at the
* line's ends take part=0.5.  R1 gives Q = 10 at 2 GHz, and a tenth of the
* node is split across the ends for the spiral's own capacitance to the
* substrate.
L1  a  m    {part*z0*z0*cnode}
R1  m  b    {6.2832*fq*part*z0*z0*cnode/q}
C1  a  vss  {0.05*cnode}
C2  b  vss  {0.05*cnode}

.ends line_section
