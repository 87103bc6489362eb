* ==============================================================================
* straps_zero.spice    a made-up core with no strap resistance, for tests/test_ladder.py
* ==============================================================================
.param r_strap_p1 = 0
.param r_strap_p2 = 0
.param r_strap_p3 = 0
.param r_strap_p4 = 0
.param r_strap_n1 = 0
.param r_strap_n2 = 0
.param r_strap_n3 = 0
.param r_strap_n4 = 0
.param r_contact_p1 = 0
.param r_contact_p2 = 0
.param r_contact_p3 = 0
.param r_contact_p4 = 0
.param r_contact_n1 = 0
.param r_contact_n2 = 0
.param r_contact_n3 = 0
.param r_contact_n4 = 0
.param r_strap_vdd = 0.1
.param r_strap_vss = 0.1
