* ==============================================================================
* line_section.spice    lumped section of the ESD artificial line
* ==============================================================================
*
* A model of the spiral between two ESD segments, never drawn.  Its Q is 10 at
* 2 GHz, which sets the series resistance.  A tenth of the node capacitance that
* the section feeds is split across its two ends for the spiral's own
* capacitance to the substrate.

.subckt line_section a b vss lsec=0.4n cnode=150f q=10 fq=2g
L1  a  m    {lsec}
R1  m  b    {6.2832*fq*lsec/q}
C1  a  vss  {0.05*cnode}
C2  b  vss  {0.05*cnode}
.ends line_section
