* Start-up of the reference after a 1 us supply ramp and 10 ns supply steps from 0 V
* KLU runs the extracted netlist's wiring about four times faster than the default solver
.options klu
.param trise = 1u
.param offset = 0
.param vend = {vdd + offset}
Vdd vdd 0 pwl(0 0 {trise} {vend})
X1 vdd 0 ibias vbn1 vbn2 vbn3 vbn4 vbn5 vbn6 vbn7 vbn8 vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbp7 vbp8 bias

* hold IBIAS_TEST near 0.6 V and read its current across a 1 kOhm sense resistor: the source's own
* current rings from point to point after a fast supply step while every node has settled
Vout sense 0 0.6
Rsense ibias sense 1k

.control
* window after the ramp, and half the lowest running current over the corners and both views of
* the resistor
let window = 3u
let dead = 2.4u
option method=gear

* the 1 us ramp to the nominal supply, then 10 ns steps to the low and the high supply
set rises = ( 1u 10n 10n )
set offsets = ( 0 -0.1 0.1 )
foreach case 1 2 3
    alterparam trise = $rises[$case]
    alterparam offset = $offsets[$case]
    reset
    * start from the unpowered state, as in the supply bench, and bound the step to 2 ns: at 5 ns
    * and 10 ns the settling after a step read up to 0.24 us and 4.6 us long
    tran 2n 4u 0 2n uic
    let iref = (v(sense) - v(ibias)) / 1k
    let final = iref[length(iref) - 1]
    let outside = (abs(iref - final) gt (0.01 * abs(final)))
    let last_out = vecmax(time * outside)
    let after = last_out - $rises[$case]
    let settle = (after * (after gt 0)) * 1e6
    let running = final gt dead
    let settle_us = running * settle + (1 - running) * window * 1e6
    let final_ua = final * 1e6
    echo "case $case: rise $rises[$case] s, supply offset $offsets[$case] V"
    print settle_us
    print final_ua
end
.endc
.end
