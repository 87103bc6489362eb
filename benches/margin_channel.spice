margin_channel: insertion loss of the scaled channel between matched terminations
* ==============================================================================
* margin_channel.spice    loss of the scaled bench channel
* ==============================================================================

.include build/margin/channel_scaled.spice
.param loss_scale=1

Vsp   sp  0   dc 0  ac  0.5
Vsn   sn  0   dc 0  ac -0.5
Rsp   sp  ap  50
Rsn   sn  an  50
Xch   ap  an  bp  bn  0  channel
Rlp   bp  0   50
Rln   bn  0   50

.control
ac lin 40 0.1g 4g
let loss = -db((v(bp) - v(bn)) / 0.5)
let loss_1g  = loss[9]
let loss_2g  = loss[19]
echo "loss_1g_db = $&loss_1g"
echo "loss_2g_db = $&loss_2g"
.endc
.end
