channel insertion loss between matched terminations
* ==============================================================================
* channel_loss.spice    insertion loss of the bench channel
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
ac lin 4 0.5g 2g
let loss = -db((v(bp) - v(bn)) / 0.5)
let loss_0g5 = loss[0]
let loss_1g  = loss[1]
let loss_2g  = loss[3]
echo "loss_0g5_db = $&loss_0g5"
echo "loss_1g_db = $&loss_1g"
echo "loss_2g_db = $&loss_2g"
.endc
.end
