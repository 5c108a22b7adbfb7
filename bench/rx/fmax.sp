Highest toggle rate of ahv_rx_1 from one burst of rising rate at PAD, 50 fF on Y, 100 ps input edges (10 to 90 %)

xdut PAD Y VDD VDDL 0 ahv_rx_1
cload Y 0 50f

* SUPPLIES
vvdd VDD 0 {vdd}
vvddl VDDL 0 {vddl}

* BURST
* Cycle k (from 0) lasts period * ratio^k and starts at first + period * (1 - ratio^k) / (1 - ratio).
* Each cycle is high for its first half, between the half-swing points of 125 ps ramps.
* 28 cycles run from 80 MHz up to 1.05 GHz, each 10 % faster than the one before.
.param first = 2n
.param period = 12.5n
.param ratio = {1 / 1.1}
.param cycles = 28
.param edge = 125p
.func cycle(u) {floor(ln(max(1 - u * (1 - ratio) / period, 1e-12)) / ln(ratio))}
.func start(k) {period * (1 - pow(ratio, k)) / (1 - ratio)}
.func ramp(x) {max(0, min(1, x / edge + 0.5))}
.func pulse_of(u, k) {(k >= 0) * (k < cycles) * min(ramp(u - start(k)), ramp(start(k) + period * pow(ratio, k) / 2 - u))}
.func level(u, k) {max(pulse_of(u, k), (k + 1 < cycles) * (k + 1 >= 0) * ramp(u - start(k + 1)))}
bpad PAD 0 v = {vddl} * level(time - first, cycle(time - first))

.control
tran 20p 130.5n
let vdd_now = v(VDD)[0]
let half_in = v(VDDL)[0] / 2
let low = 0.1 * vdd_now
let high = 0.9 * vdd_now

* FULL SWINGS OF Y
* Cycle k is followed when Y's k-th rise past 90 % of VDD comes after PAD's k-th rise and before its rise two
* cycles later, its k-th fall below 10 % likewise, and the two alternate. A failed measure keeps the -1 set before it.
let cycles = 28
let followed = 0
let fall_before = 0
let k = 1
while k <= cycles
  let pad_rise = -1
  let pad_fall = -1
  let y_rise = -1
  let y_fall = -1
  let pad_rise_after = 1
  let pad_fall_after = 1
  meas tran pad_rise when v(PAD)=$&half_in rise=$&k
  meas tran pad_fall when v(PAD)=$&half_in fall=$&k
  meas tran y_rise when v(Y)=$&high rise=$&k
  meas tran y_fall when v(Y)=$&low fall=$&k
  let later = k + 2
  if later <= cycles
    meas tran pad_rise_after when v(PAD)=$&half_in rise=$&later
    meas tran pad_fall_after when v(PAD)=$&half_in fall=$&later
  end
  if pad_rise < 0 or pad_fall < 0 or y_rise < pad_rise or y_fall < pad_fall
    break
  end
  if y_rise > pad_rise_after or y_fall > pad_fall_after or y_rise < fall_before or y_fall < y_rise
    break
  end
  let followed = k
  let rate = 0.5 / (pad_fall - pad_rise)
  let fall_before = y_fall
  let k = k + 1
end

if followed > 0
  let fmax_mhz = rate * 1e-6
  let cycles_followed = followed
  print fmax_mhz cycles_followed
end
.endc
.end
