* Line regulation of the reference, supply ramped slowly 0.1 V either side of nominal
* KLU runs the extracted netlist's wiring about four times faster than the default solver
.options klu
.param vlow = {vdd - 0.1}
.param vhigh = {vdd + 0.1}

* Start the reference on a ramp to the low supply, let it settle for 24 us, then sweep the
* supply up over 1 ms. A DC sweep is not used: at ff_cold some of its points converged to a
* bogus state with the resistor's node at hundreds of megavolts. The ramp is given in ten pieces,
* whose corners are breakpoints that keep the steps short while the reference starts: with one
* piece, steps of up to 1 us left some crossed corners in a false state with S2 near -1.3 V.
Vdd vdd 0 pwl(0 0 0.1u {0.1*vlow} 0.2u {0.2*vlow} 0.3u {0.3*vlow} 0.4u {0.4*vlow} 0.5u {0.5*vlow} 0.6u {0.6*vlow} 0.7u {0.7*vlow} 0.8u {0.8*vlow} 0.9u {0.9*vlow}
+ 1u {vlow} 25u {vlow} 1025u {vhigh})
X1 vdd 0 ibias vbn vbp bias_ref

* hold IBIAS_TEST at the diode's drain voltage and read the current it sinks
Vout ibias 0 0.6

.control
option method=gear
* start from the unpowered state: at some crossed corners the operating point at 0 V converged to
* that false state
tran 10n 1025u 0 1u uic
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
