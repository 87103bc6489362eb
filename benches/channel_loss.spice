channel insertion loss between matched terminations
* ==============================================================================
* channel_loss.spice    insertion loss and impedance of the bench channel
* ==============================================================================

.include benches/channel.spice

* matched source and load, 50 ohm a side
Vsp   sp  0   dc 0  ac  0.5
Vsn   sn  0   dc 0  ac -0.5
Rsp   sp  ap  50
Rsn   sn  an  50
Xch   ap  an  bp  bn  0  channel
Rlp   bp  0   50
Rln   bn  0   50

.control
* 100 MHz steps, so that every reported frequency is a point
ac lin 40 0.1g 4g

* loss
let loss = -db((v(bp) - v(bn)) / 0.5)
let loss_0g1 = loss[0]
let loss_0g5 = loss[4]
let loss_1g  = loss[9]
let loss_2g  = loss[19]
let loss_4g  = loss[39]
echo "loss_0g1_db = $&loss_0g1"
echo "loss_0g5_db = $&loss_0g5"
echo "loss_1g_db = $&loss_1g"
echo "loss_2g_db = $&loss_2g"
echo "loss_4g_db = $&loss_4g"

* differential input impedance into the 50 ohm loads
let zin = (v(ap) - v(an)) / ((v(sp) - v(ap)) / 50)
let zin_dev = 100 * mag(zin / 100 - 1)
let zin_1g = mag(zin[9])
let zin_dev_max = vecmax(zin_dev)
echo "zin_1g_ohm = $&zin_1g"
echo "zin_dev_max_pct = $&zin_dev_max"
.endc
.end
