* Line regulation and branch currents of the bias block, supply held at five levels over 0.1 V either side of nominal
* KLU runs the extracted netlist's wiring about four times faster than the default solver
.options klu
.param vlow = {vdd - 0.1}
.param vstep = 0.05
.param tsettle = 25u
.param tramp = 0.5u
.param thold = 4.5u
.csparam tstart = {tsettle}
.csparam tlevel = {tramp + thold}
.csparam tstop = {tsettle + 4 * (tramp + thold) + tramp}

* Start the reference on a ramp to the low supply and let it settle for 24 us, then raise the
* supply in four 50 mV ramps, each held until the block has settled. A DC sweep is not used: at
* ff_cold some of its points converged to a bogus state with the resistor's node at hundreds of
* megavolts. The first ramp is given in ten pieces, whose corners are breakpoints that keep the
* steps short while the reference starts: with one piece, steps of up to 1 us left some crossed
* corners in a false state with S2 near -1.3 V.
Vdd vdd 0 pwl(0 0 0.1u {0.1*vlow} 0.2u {0.2*vlow} 0.3u {0.3*vlow} 0.4u {0.4*vlow} 0.5u {0.5*vlow} 0.6u {0.6*vlow} 0.7u {0.7*vlow} 0.8u {0.8*vlow} 0.9u {0.9*vlow}
+ 1u {vlow} {tsettle} {vlow}
+ {tsettle + tramp} {vlow + vstep} {tsettle + tramp + thold} {vlow + vstep}
+ {tsettle + 2*tramp + thold} {vlow + 2*vstep} {tsettle + 2*tramp + 2*thold} {vlow + 2*vstep}
+ {tsettle + 3*tramp + 2*thold} {vlow + 3*vstep} {tsettle + 3*tramp + 3*thold} {vlow + 3*vstep}
+ {tsettle + 4*tramp + 3*thold} {vlow + 4*vstep} {tsettle + 4*tramp + 4*thold} {vlow + 4*vstep})
X1 vdd 0 ibias vbn1 vbn2 vbn3 vbn4 vbn5 vbn6 vbn7 vbn8 vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbp7 vbp8 bias

* hold IBIAS_TEST at the diode's drain voltage and read the current it sinks
Vout ibias 0 0.6

* read each branch's current in one stripe of its local diode's size, drain held at the diode's
* voltage: its current follows the diode's own, and the diodes themselves are not reachable
XRN1 rn1 vbn1 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=4
ERN1 rn1 0 vbn1 0 1
XRP1 rp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
ERP1 rp1 0 vbp1 0 1
XRN2 rn2 vbn2 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=4
ERN2 rn2 0 vbn2 0 1
XRP2 rp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
ERP2 rp2 0 vbp2 0 1
XRN3 rn3 vbn3 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=4
ERN3 rn3 0 vbn3 0 1
XRP3 rp3 vbp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
ERP3 rp3 0 vbp3 0 1
XRN4 rn4 vbn4 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=4
ERN4 rn4 0 vbn4 0 1
XRP4 rp4 vbp4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
ERP4 rp4 0 vbp4 0 1
XRN5 rn5 vbn5 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=4
ERN5 rn5 0 vbn5 0 1
XRP5 rp5 vbp5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
ERP5 rp5 0 vbp5 0 1
XRN6 rn6 vbn6 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=4
ERN6 rn6 0 vbn6 0 1
XRP6 rp6 vbp6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
ERP6 rp6 0 vbp6 0 1
XRN7 rn7 vbn7 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=4
ERN7 rn7 0 vbn7 0 1
XRP7 rp7 vbp7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
ERP7 rp7 0 vbp7 0 1
XRN8 rn8 vbn8 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=4
ERN8 rn8 0 vbn8 0 1
XRP8 rp8 vbp8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
ERP8 rp8 0 vbp8 0 1

* load each branch with one starving nfet and one starving pfet of the planning cell
XSN1 0 vbn1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XSP1 vdd vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XSN2 0 vbn2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XSP2 vdd vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XSN3 0 vbn3 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XSP3 vdd vbp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XSN4 0 vbn4 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XSP4 vdd vbp4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XSN5 0 vbn5 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XSP5 vdd vbp5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XSN6 0 vbn6 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XSP6 vdd vbp6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XSN7 0 vbn7 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XSP7 vdd vbp7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XSN8 0 vbn8 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XSP8 vdd vbp8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35

.control
option method=gear
* start from the unpowered state: at some crossed corners the operating point at 0 V converged to
* that false state. The run goes on past the last level so that its reading lies inside the run.
tran 10n $&tstop 0 1u uic
let iref = -i(Vout)

* read each level at the end of its hold, 1.1 V first and 1.2 V third
let ends = tstart + tlevel * vector(5)
let t_low = ends[0]
let t_down = ends[1]
let t_nom = ends[2]
let t_up = ends[3]
let t_high = ends[4]
meas tran iref_low find iref at=$&t_low
meas tran iref_down find iref at=$&t_down
meas tran iref_nom find iref at=$&t_nom
meas tran iref_up find iref at=$&t_up
meas tran iref_high find iref at=$&t_high
let levels = vector(5)
let levels[0] = iref_low
let levels[1] = iref_down
let levels[2] = iref_nom
let levels[3] = iref_up
let levels[4] = iref_high
let iref_change_pct = 100 * (vecmax(levels) - vecmin(levels)) / iref_nom
let iref_ua = 1e6 * iref_nom
print iref_change_pct
print iref_ua

* each branch's current at the nominal supply, and its span over the levels as IREF's
let branch_n = vector(8)
let branch_p = vector(8)
let change_n = vector(8)
let change_p = vector(8)
let vbn = vector(8)
let vbp = vector(8)
let index = 0
foreach branch 1 2 3 4 5 6 7 8
    let sense_n = -i(ERN$branch)
    let sense_p = i(ERP$branch)
    let level_n = vector(5)
    let level_p = vector(5)
    let step = 0
    foreach level 1 2 3 4 5
        let tread = ends[step]
        meas tran nlevel_$branch$level find sense_n at=$&tread
        meas tran plevel_$branch$level find sense_p at=$&tread
        let level_n[step] = nlevel_$branch$level
        let level_p[step] = plevel_$branch$level
        let step = step + 1
    end
    meas tran in_$branch find sense_n at=$&t_nom
    meas tran ip_$branch find sense_p at=$&t_nom
    meas tran vn_$branch find v(vbn$branch) at=$&t_nom
    meas tran vp_$branch find v(vbp$branch) at=$&t_nom
    let branch_n[index] = in_$branch
    let branch_p[index] = ip_$branch
    let change_n[index] = (vecmax(level_n) - vecmin(level_n)) / in_$branch
    let change_p[index] = (vecmax(level_p) - vecmin(level_p)) / ip_$branch
    let vbn[index] = vn_$branch
    let vbp[index] = vp_$branch
    let index = index + 1
end
let mean_n = mean(branch_n)
let mean_p = mean(branch_p)
let spread_n_pct = 100 * vecmax(abs(branch_n - mean_n)) / mean_n
let spread_p_pct = 100 * vecmax(abs(branch_p - mean_p)) / mean_p
let branch_spread_pct = max(spread_n_pct, spread_p_pct)
let change_n_pct = 100 * vecmax(change_n)
let change_p_pct = 100 * vecmax(change_p)
let branch_change_pct = max(change_n_pct, change_p_pct)
* the diode is two fingers of two such stripes
let branch_ua = 1e6 * mean_n * 4
let vbn_v = mean(vbn)
let vbp_v = mean(vbp)

print branch_spread_pct
print spread_n_pct
print spread_p_pct
print branch_change_pct
print change_n_pct
print change_p_pct
print branch_ua
print vbn_v
print vbp_v
.endc
.end
