* Mismatch of the group starving currents of the bias block, each group against the mean of the eight
* KLU runs the extracted netlist's wiring about four times faster than the default solver
.options klu

* ramp the supply as the supply bench does
Vdd vdd 0 pwl(0 0 0.1u {0.1*vdd} 0.2u {0.2*vdd} 0.3u {0.3*vdd} 0.4u {0.4*vdd} 0.5u {0.5*vdd} 0.6u {0.6*vdd} 0.7u {0.7*vdd} 0.8u {0.8*vdd} 0.9u {0.9*vdd}
+ 1u {vdd})
X1 vdd 0 ibias vbn1 vbn2 vbn3 vbn4 vbn5 vbn6 vbn7 vbn8 vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbp7 vbp8 bias
Vout ibias 0 0.6

* Read each group with one planning starver of each side, drain held at 0.6 V. The kit scales a
* device's threshold mismatch by 1/sqrt(l*w*mult) and leaves mult off the device itself, so
* mult=10000 cuts the readout's own mismatch by 100 and keeps its current. mult is the kit's
* subcircuit parameter, not ngspice's m, which would multiply the current.
XN1 dn1 vbn1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 mult=10000
VN1 dn1 0 0.6
XP1 dp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 mult=10000
VP1 dp1 0 0.6
XN2 dn2 vbn2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 mult=10000
VN2 dn2 0 0.6
XP2 dp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 mult=10000
VP2 dp2 0 0.6
XN3 dn3 vbn3 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 mult=10000
VN3 dn3 0 0.6
XP3 dp3 vbp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 mult=10000
VP3 dp3 0 0.6
XN4 dn4 vbn4 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 mult=10000
VN4 dn4 0 0.6
XP4 dp4 vbp4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 mult=10000
VP4 dp4 0 0.6
XN5 dn5 vbn5 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 mult=10000
VN5 dn5 0 0.6
XP5 dp5 vbp5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 mult=10000
VP5 dp5 0 0.6
XN6 dn6 vbn6 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 mult=10000
VN6 dn6 0 0.6
XP6 dp6 vbp6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 mult=10000
VP6 dp6 0 0.6
XN7 dn7 vbn7 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 mult=10000
VN7 dn7 0 0.6
XP7 dp7 vbp7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 mult=10000
VP7 dp7 0 0.6
XN8 dn8 vbn8 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 mult=10000
VN8 dn8 0 0.6
XP8 dp8 vbp8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 mult=10000
VP8 dp8 0 0.6

.control
option method=gear
* Start from the unpowered state, as the supply bench does, and read at 3 us. The deviations
* then stand within 0.005 points of a run of 40 us or more, in the schematic and the extracted block.
tran 10n 3u 0 1u uic

* each group's current at the end of the run
let last = length(time) - 1
let starver_n = vector(8)
let starver_p = vector(8)
let index = 0
foreach group 1 2 3 4 5 6 7 8
    let current_n = -i(VN$group)
    let current_p = i(VP$group)
    let starver_n[index] = current_n[last]
    let starver_p[index] = current_p[last]
    let index = index + 1
end

* Divide by zero below 1 uA to void the run, because the groups of a dead block match exactly.
let starver_n_ua = 1e6 * mean(starver_n)
let starver_p_ua = 1e6 * mean(starver_p)
let live_n_ua = starver_n_ua * (starver_n_ua gt 1)
let live_p_ua = starver_p_ua * (starver_p_ua gt 1)

* deviation of each group from the mean of its side
let deviation_n = 100 * (1e6 * starver_n - starver_n_ua) / live_n_ua
let deviation_p = 100 * (1e6 * starver_p - starver_p_ua) / live_p_ua
let index = 0
while index < 8
    let group_dev_n_pct = deviation_n[index]
    let group_dev_p_pct = deviation_p[index]
    print group_dev_n_pct
    print group_dev_p_pct
    let index = index + 1
end

* A statistic row takes exactly one value from each sample, so the rows read group 1 alone, one for
* each side. The eight groups' values above are for signoff sim, which pools them.
let first_dev_n_pct = deviation_n[0]
let first_dev_p_pct = deviation_p[0]
print first_dev_n_pct
print first_dev_p_pct
print starver_n_ua
print starver_p_ua
.endc
.end
