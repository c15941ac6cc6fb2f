* Mirror ratio of the test mirrors, output held at the diode voltage
.param iunit = 10u

Vdd vdd 0 {vdd}

* nfet mirror
I1 vdd in1 {iunit}
X1 in1 out1 0 0 mirror_1x4
E1 hold1 0 in1 0 1
V1 hold1 out1 0

* nfet mirror inside its guard ring
I2 vdd in2 {iunit}
X2 in2 out2 0 0 mirror_1x4_ring
E2 hold2 0 in2 0 1
V2 hold2 out2 0

* pfet mirror, sources and well on the supply
I3 in3 0 {iunit}
X3 in3 out3 vdd vdd mirror_p1x4
E3 hold3 0 in3 0 1
V3 out3 hold3 0

* pfet mirror inside its guard ring
I4 in4 0 {iunit}
X4 in4 out4 vdd vdd mirror_p1x4_ring
E4 hold4 0 in4 0 1
V4 out4 hold4 0

* pfet mirror inside a p+ ring on the substrate net
I5 in5 0 {iunit}
X5 in5 out5 vdd vdd 0 mirror_p1x4_vsub
E5 hold5 0 in5 0 1
V5 out5 hold5 0

* 2:6 pfet mirror at odd grid multiples, 10 uA in each diode finger
I6 in6 0 {2 * iunit}
X6 in6 out6 vdd vdd mirror_p2x6_l355
E6 hold6 0 in6 0 1
V6 out6 hold6 0

* nfet mirror at the widest stripe, 100 uA in the diode finger for the test mirror's current density
I7 vdd in7 {10 * iunit}
X7 in7 out7 0 0 mirror_1x4_w20
E7 hold7 0 in7 0 1
V7 hold7 out7 0

.control
op
let ratio_error_pct = 100 * abs(i(V1) / 10u - 4) / 4
print ratio_error_pct
let ratio_error_pct = 100 * abs(i(V2) / 10u - 4) / 4
print ratio_error_pct
let ratio_error_pct = 100 * abs(i(V3) / 10u - 4) / 4
print ratio_error_pct
let ratio_error_pct = 100 * abs(i(V4) / 10u - 4) / 4
print ratio_error_pct
let ratio_error_pct = 100 * abs(i(V5) / 10u - 4) / 4
print ratio_error_pct
let ratio_error_pct = 100 * abs(i(V6) / 20u - 3) / 3
print ratio_error_pct
let ratio_error_pct = 100 * abs(i(V7) / 100u - 4) / 4
print ratio_error_pct
.endc
.end
