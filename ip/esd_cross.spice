* ==============================================================================
* esd_cross.spice    anti-parallel pin-to-pin diodes between the lines
* ==============================================================================

.subckt esd_cross p n vss

* Each diode is two p+ fingers of 1 x 4 um in an n-well of its own, 5.33 x
* 4.36 um, with n+ tap stripes between and beside the fingers.  The well is the
* cathode and is tied to the other line, so each line also carries one well's
* junction to the substrate.
*
* rs_int is set to 0 because the kit's 600e-12 reaches ngspice as about 1e-10
* ohm after the area scaling, an internal node that only slows the solver.  The
* contacts' resistance is placed outside the cell, in ip/raimatch.spice.
*
* The well junction's model has no such parameter, and with the well's true
* area (23.24 um2) its 1e-11 ohm node stalls zaps with both rails floating.  Its
* area is therefore given as 1e-9 and its 2.4 fF of bottom capacitance as 4.1 um
* of extra perimeter (19.38 to 23.5 um).  The model's high-injection knee then
* throttles the well's forward current, so the zaps take little credit for a
* path whose substrate resistance no model holds.

* P to N, anode on p, well on n
XDpn  p    n  sky130_fd_pr__diode_pd2nw_05v5  area=8  perim=20  rs_int=0
XWn   vss  n  sky130_fd_pr__model__parasitic__diode_pd2nw  area=1e-9   perim=23.5

* N to P, anode on n, well on p
XDnp  n    p  sky130_fd_pr__diode_pd2nw_05v5  area=8  perim=20  rs_int=0
XWp   vss  p  sky130_fd_pr__model__parasitic__diode_pd2nw  area=1e-9   perim=23.5

.ends esd_cross
