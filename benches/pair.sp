* Systematic input offset of the test pairs in a differential stage
.param itail = 20u
.param rload = 30k
.param vcm = 0.7

Vdd vdd 0 {vdd}
Vid id 0 0
E1p g1p 0 vol = 'vcm + v(id) / 2'
E1n g1n 0 vol = 'vcm - v(id) / 2'

* one-row pair, equal loads through ammeters
R1a vdd m1a {rload}
R1b vdd m1b {rload}
Vm1a m1a d1a 0
Vm1b m1b d1b 0
X1 d1a d1b g1p g1n s1 0 pair_abba
I1 s1 0 {itail}

* two-row pair
R2a vdd m2a {rload}
R2b vdd m2b {rload}
Vm2a m2a d2a 0
Vm2b m2b d2b 0
X2 d2a d2b g1p g1n s2 0 pair_abba_baab
I2 s2 0 {itail}

.control
dc Vid -10m 10m 5u
let unbalance1 = i(Vm1a) - i(Vm1b)
let unbalance2 = i(Vm2a) - i(Vm2b)
meas dc balance1 when unbalance1 = 0
meas dc balance2 when unbalance2 = 0
let offset_uv = abs(balance1) * 1e6
print offset_uv
let offset_uv = abs(balance2) * 1e6
print offset_uv
.endc
.end
