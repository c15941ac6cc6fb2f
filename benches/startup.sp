* Start-up of the reference and the branch currents after a 1 us supply ramp and 10 ns supply steps from 0 V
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

* decouple every branch end as in use: VBN by the decoupling cell, VBP inside the branch end
XD1 0 vbn1 bias_decap
XD2 0 vbn2 bias_decap
XD3 0 vbn3 bias_decap
XD4 0 vbn4 bias_decap
XD5 0 vbn5 bias_decap
XD6 0 vbn6 bias_decap
XD7 0 vbn7 bias_decap
XD8 0 vbn8 bias_decap

* read each branch's VBN diode current and VBP copy current as the supply bench does, in one
* stripe of the local diode's size with its drain held at the diode's voltage, across 10 kOhm for
* the reason above; the readouts put only their gates on the block
XRN1 rn1 vbn1 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=4
RRN1 hn1 rn1 10k
ERN1 hn1 0 vbn1 0 1
XRP1 rp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
RRP1 rp1 hp1 10k
ERP1 hp1 0 vbp1 0 1
XRN2 rn2 vbn2 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=4
RRN2 hn2 rn2 10k
ERN2 hn2 0 vbn2 0 1
XRP2 rp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
RRP2 rp2 hp2 10k
ERP2 hp2 0 vbp2 0 1
XRN3 rn3 vbn3 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=4
RRN3 hn3 rn3 10k
ERN3 hn3 0 vbn3 0 1
XRP3 rp3 vbp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
RRP3 rp3 hp3 10k
ERP3 hp3 0 vbp3 0 1
XRN4 rn4 vbn4 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=4
RRN4 hn4 rn4 10k
ERN4 hn4 0 vbn4 0 1
XRP4 rp4 vbp4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
RRP4 rp4 hp4 10k
ERP4 hp4 0 vbp4 0 1
XRN5 rn5 vbn5 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=4
RRN5 hn5 rn5 10k
ERN5 hn5 0 vbn5 0 1
XRP5 rp5 vbp5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
RRP5 rp5 hp5 10k
ERP5 hp5 0 vbp5 0 1
XRN6 rn6 vbn6 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=4
RRN6 hn6 rn6 10k
ERN6 hn6 0 vbn6 0 1
XRP6 rp6 vbp6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
RRP6 rp6 hp6 10k
ERP6 hp6 0 vbp6 0 1
XRN7 rn7 vbn7 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=4
RRN7 hn7 rn7 10k
ERN7 hn7 0 vbn7 0 1
XRP7 rp7 vbp7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
RRP7 rp7 hp7 10k
ERP7 hp7 0 vbp7 0 1
XRN8 rn8 vbn8 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=4
RRN8 hn8 rn8 10k
ERN8 hn8 0 vbn8 0 1
XRP8 rp8 vbp8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
RRP8 rp8 hp8 10k
ERP8 hp8 0 vbp8 0 1

* read every current through a 10 ns low-pass: with steps of up to 5 ns the sensed currents ring
* from point to point after a supply step, and the low-pass adds at most about 0.05 us to a figure
GF0 0 f0 sense ibias 1m
RF0 f0 0 1k
CF0 f0 0 10p
GFN1 0 fn1 hn1 rn1 0.1m
RFN1 fn1 0 10k
CFN1 fn1 0 1p
GFP1 0 fp1 rp1 hp1 0.1m
RFP1 fp1 0 10k
CFP1 fp1 0 1p
GFN2 0 fn2 hn2 rn2 0.1m
RFN2 fn2 0 10k
CFN2 fn2 0 1p
GFP2 0 fp2 rp2 hp2 0.1m
RFP2 fp2 0 10k
CFP2 fp2 0 1p
GFN3 0 fn3 hn3 rn3 0.1m
RFN3 fn3 0 10k
CFN3 fn3 0 1p
GFP3 0 fp3 rp3 hp3 0.1m
RFP3 fp3 0 10k
CFP3 fp3 0 1p
GFN4 0 fn4 hn4 rn4 0.1m
RFN4 fn4 0 10k
CFN4 fn4 0 1p
GFP4 0 fp4 rp4 hp4 0.1m
RFP4 fp4 0 10k
CFP4 fp4 0 1p
GFN5 0 fn5 hn5 rn5 0.1m
RFN5 fn5 0 10k
CFN5 fn5 0 1p
GFP5 0 fp5 rp5 hp5 0.1m
RFP5 fp5 0 10k
CFP5 fp5 0 1p
GFN6 0 fn6 hn6 rn6 0.1m
RFN6 fn6 0 10k
CFN6 fn6 0 1p
GFP6 0 fp6 rp6 hp6 0.1m
RFP6 fp6 0 10k
CFP6 fp6 0 1p
GFN7 0 fn7 hn7 rn7 0.1m
RFN7 fn7 0 10k
CFN7 fn7 0 1p
GFP7 0 fp7 rp7 hp7 0.1m
RFP7 fp7 0 10k
CFP7 fp7 0 1p
GFN8 0 fn8 hn8 rn8 0.1m
RFN8 fn8 0 10k
CFN8 fn8 0 1p
GFP8 0 fp8 rp8 hp8 0.1m
RFP8 fp8 0 10k
CFP8 fp8 0 1p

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
    * start from the unpowered state, as in the supply bench, and run 3 us past the supply's rise;
    * against steps of at most 2 ns, 5 ns moved the figures by up to 0.09 us at ff_hot and 0.01 us at
    * ss_cold, and halved the run time
    let stop = $rises[$case] + window
    tran 2n $&stop 0 5n uic

    * settle IREF into 1% of its final value
    let iref = v(f0) / 1k
    let final = iref[length(iref) - 1]
    let outside = (abs(iref - final) gt (0.01 * abs(final)))
    let after = vecmax(time * outside) - $rises[$case]
    let iref_settle = (after * (after gt 0)) * 1e6

    * settle each branch's VBN diode and VBP copy current by the same rule, keeping the latest
    let vbn_settle = 0
    let vbp_settle = 0
    foreach branch 1 2 3 4 5 6 7 8
        let reading = v(fn$branch) / 10k
        let last = reading[length(reading) - 1]
        let outside = (abs(reading - last) gt (0.01 * abs(last)))
        let after = vecmax(time * outside) - $rises[$case]
        let vbn_settle = max(vbn_settle, (after * (after gt 0)) * 1e6)
        let reading = v(fp$branch) / 10k
        let last = reading[length(reading) - 1]
        let outside = (abs(reading - last) gt (0.01 * abs(last)))
        let after = vecmax(time * outside) - $rises[$case]
        let vbp_settle = max(vbp_settle, (after * (after gt 0)) * 1e6)
    end

    * a dead reference reads the whole window on every figure
    let running = final gt dead
    let stuck = (1 - running) * window * 1e6
    let iref_us = running * iref_settle + stuck
    let vbn_us = running * vbn_settle + stuck
    let vbp_us = running * vbp_settle + stuck
    let settle_us = max(iref_us, max(vbn_us, vbp_us))
    let final_ua = final * 1e6
    echo "case $case: rise $rises[$case] s, supply offset $offsets[$case] V"
    print settle_us
    print iref_us
    print vbn_us
    print vbp_us
    print final_ua
end
.endc
.end
