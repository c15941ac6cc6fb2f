* Line regulation of the reference, supply ramped slowly 0.1 V either side of nominal
.param vlow = {vdd - 0.1}
.param vhigh = {vdd + 0.1}

* Start the reference on a ramp to the low supply, let it settle for 24 us, then sweep the
* supply up over 1 ms. A DC sweep is not used: at ff_cold some of its points converged to a
* bogus state with the resistor's node at hundreds of megavolts.
Vdd vdd 0 pwl(0 0 1u {vlow} 25u {vlow} 1025u {vhigh})
X1 vdd 0 ibias vbn vbp bias_ref

* hold IBIAS_TEST at the diode's drain voltage and read the current it sinks
Vout ibias 0 0.6

.control
option method=gear
tran 10n 1025u 0 1u
let iref = -i(Vout)
meas tran iref_low find iref at=25u
meas tran iref_nom find iref at=525u
meas tran iref_high find iref at=1025u
meas tran iref_max max iref from=25u to=1025u
meas tran iref_min min iref from=25u to=1025u
let iref_change_pct = 100 * (iref_max - iref_min) / iref_nom
let iref_ua = 1e6 * iref_nom
print iref_change_pct
print iref_ua
.endc
.end
