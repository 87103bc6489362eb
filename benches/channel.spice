* ==============================================================================
* channel.spice    lossy lumped channel, 50 ohm a side
* ==============================================================================
*
* Ten pi sections a side with skin loss (Rx parallel Lx in series) and
* dielectric loss (Rg plus Cg to ground). The loss is 6.0 dB at 1 GHz between
* matched 50 ohm ends and rises with frequency (channel_loss prints it).
* Ideal elements, because the channel is part of the testbench, not the IP.

.subckt channel_section a b gnd
L1   a   m    1.34n
Rx   m   b    14.7
Lx   m   b    1.51n
Ca   a   gnd  0.375p
Cb   b   gnd  0.375p
Rga  a   ga   1824
Cga  ga  gnd  0.463p
Rgb  b   gb   1824
Cgb  gb  gnd  0.463p
.ends channel_section

.subckt channel_side a b gnd
X1   a   n1   gnd  channel_section
X2   n1  n2   gnd  channel_section
X3   n2  n3   gnd  channel_section
X4   n3  n4   gnd  channel_section
X5   n4  n5   gnd  channel_section
X6   n5  n6   gnd  channel_section
X7   n6  n7   gnd  channel_section
X8   n7  n8   gnd  channel_section
X9   n8  n9   gnd  channel_section
X10  n9  b    gnd  channel_section
.ends channel_side

.subckt channel ap an bp bn gnd
Xp   ap  bp   gnd  channel_side
Xn   an  bn   gnd  channel_side
.ends channel
