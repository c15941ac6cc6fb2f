* Gate capacitance of the 4 x 4 capacitor bank, gate at the supply with a small AC signal
Vg g 0 dc {vdd} ac 1
X1 g 0 capbank_4x4

.control
ac lin 1 1meg 1meg
let gate_cap_ff = 1e15 * abs(imag(i(Vg))) / (2 * pi * 1e6)
print gate_cap_ff
.endc
.end
