* Kick of one switching delay cell on a branch end's VBN and of another on its VBP, with its decoupling
.csparam vhalf = {vdd/2}
.param ibranch = 10.6u
Vdd vdd 0 {vdd}

* The tree's branch output is a pfet drain, a current source at these speeds. At every corner it
* is given the branch currents that the block makes at its slowest and fastest corners with the
* resistor's coefficient applied, which bracket those of the flat resistor too: the VBN kick is
* the larger at the low current and the VBP kick at the high.
Ib vdd br {ibranch}
X1 vdd 0 vbn vbp br vcp vcn bias_local
X2 0 vbn vbp bias_decap

* the cascode gates from diodes of the block's sizes at the block's shares of the current: VCP
* from the reference's pfet diode, and the copy cascodes' gate from the tree's VCNB diode
Icp vcp 0 {ibranch}
XCP1 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2
XCP2 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2
Icn vdd vcn {ibranch}
XCN1 vcn vcn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.4 l=5.5
XCN2 vcn vcn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.4 l=5.5

* a rising cell on quiet bias drives a falling cell on VBN, which drives a rising cell on VBP,
* loaded by a falling cell on quiet bias; seven idle starvers of the group sit on each node
Vbnq vbnq 0 0.7
Vbpq vbpq vdd -0.65
Vin in 0 pwl(0 {vdd} 0.2n {vdd} 0.22n 0)
XDS a in d vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XDT d vbpq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XDR a in 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XFS b a f 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XFT f vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XFR b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XRS c b r vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XRT r vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XRR c b 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XLS e c l 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XLT l vbnq 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XLR e c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
CA a 0 4f
CB b 0 4f
CC c 0 4f
CE e 0 4f
XIN1 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XIN2 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XIN3 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XIN4 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XIN5 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XIN6 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XIN7 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XIP1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XIP2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XIP3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XIP4 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XIP5 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XIP6 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XIP7 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35

.control
* each current's window holds both cells' edges at the slowest corner: at 5 uA and ss_cold the
* falling cell takes 5.1 ns, and at 21 uA 0.4 ns. Steps of up to 20 ps cut the run time on the
* extracted decoupling by about 45% and move the kick by less than 0.1% against 10 ps
set currents = ( 5u 21u )
set windows = ( 7n 3.2n )
let worst = 0
foreach case 1 2
    set current = $currents[$case]
    set window = $windows[$case]
    alterparam ibranch = $current
    reset
    tran 10p $window 0 20p
    meas tran vn0 find v(vbn) at=0.19n
    meas tran vp0 find v(vbp) at=0.19n
    meas tran vnmax max v(vbn) from=0.19n to=$window
    meas tran vnmin min v(vbn) from=0.19n to=$window
    meas tran vpmax max v(vbp) from=0.19n to=$window
    meas tran vpmin min v(vbp) from=0.19n to=$window
    * the cells under test must have switched, or there was no kick to measure
    meas tran falling trig v(a) val=$&vhalf rise=1 targ v(b) val=$&vhalf fall=1
    meas tran rising trig v(b) val=$&vhalf fall=1 targ v(c) val=$&vhalf rise=1
    let kick_n = max(vnmax - vn0, vn0 - vnmin)
    let kick_p = max(vpmax - vp0, vp0 - vpmin)
    let worst = max(worst, max(kick_n, kick_p))
    let falling_ps = 1e12 * falling
    let rising_ps = 1e12 * rising
    echo "branch current $current A"
    print falling_ps
    print rising_ps
end
let kick_mv = 1000 * worst
print kick_mv
.endc
.end
