* Start-up of the reference after a 1 us supply ramp from 0 V
Vdd vdd 0 pwl(0 0 1u {vdd})
X1 vdd 0 ibias vbn vbp bias_ref
Vout ibias 0 0.6

.control
* window after the ramp, and half the lowest running current over the corners (ss_cold, 8.75 uA)
let window = 5u
let dead = 4.3u
* use gear with a bounded step: trapezoidal ringing in the source current reads as a slow tail
option method=gear
tran 5n 6u 0 10n
let iref = -i(Vout)
let final = iref[length(iref) - 1]
let outside = abs(iref - final) gt (0.01 * abs(final))
let last_out = vecmax(time * outside)
let after = last_out - 1u
let settle = (after * (after gt 0)) * 1e6
let running = final gt dead
let settle_us = running * settle + (1 - running) * window * 1e6
let final_ua = final * 1e6
print settle_us
print final_ua
.endc
.end
