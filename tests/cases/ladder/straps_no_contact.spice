* ==============================================================================
* straps_no_contact.spice    made-up straps without their contact part, for tests/test_ladder.py
* ==============================================================================
.param r_strap_p1 = 0.5
.param r_strap_p2 = 0.5
.param r_strap_p3 = 0.5
.param r_strap_p4 = 0.5
.param r_strap_n1 = 0.5
.param r_strap_n2 = 0.5
.param r_strap_n3 = 0.5
.param r_strap_n4 = 0.5
.param r_strap_vdd = 0.1
.param r_strap_vss = 0.1
