* ==============================================================================
* line_section.spice    lumped section of the ESD artificial line
* ==============================================================================

.subckt line_section a b vss lsec=0.4n cnode=150f q=10 fq=2g

* Model of the spiral between two segments, never drawn.  R1 gives Q = 10 at
* 2 GHz, and a tenth of the 150 fF node is split across the ends for the
* spiral's own capacitance to the substrate.
L1  a  m    {lsec}
R1  m  b    {6.2832*fq*lsec/q}
C1  a  vss  {0.05*cnode}
C2  b  vss  {0.05*cnode}

.ends line_section
