model_prbs15: PRBS15 at 2 Gb/s through the channel into the receiver model
* ==============================================================================
* model_prbs15.spice    PRBS15 eye of the receiver model
* ==============================================================================

.include benches/channel.spice
.include build/prbs/prbs15_2g.spice
.include build/model_prbs15/set.spice
.param speed=1

Vdd   vdd    0      {vdd}
Vspd  speed  0      {speed*vdd}
Vpd   pd     0      0

* source, channel and termination
* The model has no input conductance, so the bench terminates the channel at
* 50 ohm a side to VDD, where the IP's termination sits.
Xsrc  txp   txn   vdd  prbs15_2g
Xch   txp   txn   padp padn 0  channel
Rtp   padp  vdd   50
Rtn   padn  vdd   50

* receiver model with the committed parameter set
.model receiver raimatch_rx
Nrx padp padn outp outn speed pd receiver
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
Cop   outp  0  30f
Con   outn  0  30f

.save v(outp) v(outn)

* The record runs eight unit intervals past the last bit for the latency search.
.control
tran 5p 16.4515u 0 5p
let diff = v(outp) - v(outn)
wrdata eye.txt diff
rusage cputime
.endc
.end
