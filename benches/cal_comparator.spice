cal_comparator: calibration comparator offset and decisions
* ==============================================================================
* cal_comparator.spice    comparator offset, decisions and input capacitance
* ==============================================================================

.include ip/cal_comparator.spice
.param speed=1

* drop of the limiter output's idle common mode below VDD
* The receiver's operating point puts it 0.22 to 0.29 V below VDD at 2 Gb/s
* and 0.11 to 0.15 V below at 1 Gb/s over the four corners, so one value a
* mode is used.
.param cm_drop = {speed > 0.5 ? 0.26 : 0.13}
.csparam vth = {vdd / 2}

Vdd    vdd    0  {vdd}

* ------------------------------------------------------------------------------
* Inputs about the common mode
* ------------------------------------------------------------------------------

* eight decisions at +-2 mV, SWAP high for the last four
Vcm    cm     0  {vdd - cm_drop}
Vd     vd     0  pwl(0 2m 23n 2m 24n -2m 43n -2m 44n 2m 63n 2m 64n -2m
+                    83n -2m 84n 2m 103n 2m 104n -2m 123n -2m 124n 2m
+                    143n 2m 144n -2m)
Ep     xp     cm  vd  0   0.5
En     xn     cm  vd  0  -0.5
Vip    inp    xp  dc 0  ac 1
Vin    inn    xn  dc 0

Vstb   strobe 0  pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Vswp   swap   0  pwl(0 0 83n 0 84n {vdd})

Xcmp   inp inn strobe swap cmp vdd 0 cal_comparator
Ccmp   cmp 0 5f

.control
* ------------------------------------------------------------------------------
* Input capacitance, reset state
* ------------------------------------------------------------------------------
ac lin 1 100meg 100meg
let cin = abs(imag(i(vip))) / (2 * pi * 100e6) * 1e15
echo "input_cap_ff = $&cin"

* ------------------------------------------------------------------------------
* Decisions at +-2 mV
* ------------------------------------------------------------------------------

* sampled half a nanosecond before each strobe falls
save v(cmp)
tran 50p 160n
let expect = vector(8) * 0
let expect[0] = 1
let expect[2] = 1
let expect[5] = 1
let expect[7] = 1
let wrong = 0
let k = 0
while k < 8
  let at = 19.5e-9 + k * 20e-9
  meas tran sample find v(cmp) at=$&at
  let wrong = wrong + abs((sample gt vth) - expect[k])
  let k = k + 1
end
echo "decision_errors = $&wrong"

* ------------------------------------------------------------------------------
* Offset by bisection, SWAP low and high
* ------------------------------------------------------------------------------

* Nine evaluations each close in on the flip to 0.16 mV, each a fresh strobe
* from reset. The span is set off from zero by 0.05 mV, so that no step of a
* run without mismatch lands on a perfectly balanced latch, which never
* resolves without noise. The loop's state is kept in shell variables,
* because each tran starts a new plot and the vectors of the last one drop
* out of reach.
set sides = ( 0 1 )
foreach side $sides
  let swap_v = $side * vth * 2
  alter @vswp[pwl] = [ 0 $&swap_v 1 $&swap_v ]
  set low = -40.05e-3
  set high = 39.95e-3
  repeat 9
    let mid = ($low + $high) / 2
    set mid = "$&mid"
    alter @vd[pwl] = [ 0 $mid 1 $mid ]
    tran 50p 20n
    meas tran decision find v(cmp) at=19.5e-9
    let up = abs((decision gt vth) - $side)
    let high = ($high) + (($mid) - ($high)) * up
    let low = ($low) + (($mid) - ($low)) * (1 - up)
    set high = "$&high"
    set low = "$&low"
  end
  let flip = ($low + $high) / 2
  set flip_$side = "$&flip"
end

* ------------------------------------------------------------------------------
* Resolution at 1 mV beyond the flip
* ------------------------------------------------------------------------------

* time from the strobe edge to outa and outb parting by VDD/2, SWAP low
let drive = $flip_0 + 1e-3
alter @vswp[pwl] = [ 0 0 1 0 ]
alter @vd[pwl] = [ 0 $&drive 1 $&drive ]
save v(strobe) v(xcmp.outa) v(xcmp.outb)
tran 50p 20n
meas tran t_edge when v(strobe)=$&vth rise=1
let parted = abs(v(xcmp.outa) - v(xcmp.outb))
meas tran t_part when parted=$&vth rise=1
let resolve_ns = (t_part - t_edge) * 1e9
let offset = $flip_0 * 1e3
let offset_swapped = $flip_1 * 1e3
let chopped = (offset + offset_swapped) / 2
echo "offset_mv = $&offset"
echo "offset_swapped_mv = $&offset_swapped"
echo "chopped_mv = $&chopped"
echo "resolve_ns = $&resolve_ns"
.endc
.end
