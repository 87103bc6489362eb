model example: the receiver model with the tt parameter set
* ==============================================================================
* example.spice    instantiating the model with a parameter set
* ==============================================================================

.include sets/tt.spice
.model receiver raimatch_rx

Vspeed speed  0  1.8
Vpd    pd     0  0
Vcm    cm     0  1.8
Vdrive drive  0  dc 0 ac 1
Ep     inp    cm  drive 0  0.5
En     inn    cm  drive 0 -0.5

Nrx inp inn outp outn speed pd receiver
+ speed_threshold={speed_threshold} pd_threshold={pd_threshold} output_park={output_park}
+ loop_corner_2g={loop_corner_2g} ctle_gain_2g={ctle_gain_2g} ctle_zero_2g={ctle_zero_2g}
+ ctle_pole1_2g={ctle_pole1_2g} ctle_pole2_2g={ctle_pole2_2g}
+ gain1_2g={gain1_2g} pole1_2g={pole1_2g} swing1_2g={swing1_2g}
+ gain2_2g={gain2_2g} pole2_2g={pole2_2g} swing2_2g={swing2_2g}
+ gain3_2g={gain3_2g} pole3_2g={pole3_2g} swing3_2g={swing3_2g}
+ loop_corner_1g={loop_corner_1g} ctle_gain_1g={ctle_gain_1g} ctle_zero_1g={ctle_zero_1g}
+ ctle_pole1_1g={ctle_pole1_1g} ctle_pole2_1g={ctle_pole2_1g}
+ gain1_1g={gain1_1g} pole1_1g={pole1_1g} swing1_1g={swing1_1g}
+ gain2_1g={gain2_1g} pole2_1g={pole2_1g} swing2_1g={swing2_1g}
+ gain3_1g={gain3_1g} pole3_1g={pole3_1g} swing3_1g={swing3_1g}

* run from model/ after make model
.control
pre_osdi ../build/model/raimatch_rx.osdi
ac dec 20 10k 10g
let gain = vdb(outp, outn)
meas ac gain_10meg_db find gain at=10meg
meas ac gain_1g_db find gain at=1g
.endc
.end
