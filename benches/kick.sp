* Delay change of a group of eight delay cells switching on one branch end, against a twin on frozen bias
* KLU runs the extracted decoupling's wiring about seven times faster than the default solver
.options klu
.csparam vhalf = {vdd/2}
.param ibranch = 10u
Vdd vdd 0 {vdd}

* The tree's branch output is a pfet drain, a current source at these speeds. It is given the
* block's lowest and highest branch currents over the corners and both views of the resistor,
* 4.22 uA and 21.05 uA, rounded outwards.
Ib vdd br {ibranch}
X1 vdd 0 vbn vbp br vcp vcn bias_local
X2 0 vbn bias_decap

* the cascode gates from diodes of the block's sizes at the block's shares of the current: VCP
* from the reference's pfet diode, and the copy cascodes' gate from the tree's VCNB diode
Icp vcp 0 {ibranch}
XCP1 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2
XCP2 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2
Icn vdd vcn {ibranch}
XCN1 vcn vcn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.4 l=5.5
XCN2 vcn vcn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.4 l=5.5

* the frozen bias: the branch end's own operating point, set before the transient
Vfn vbnf 0 0.5
Vfp vbpf 0 0.5

* planning cells: a falling cell (nfet switch, nfet starver on VBN, pfet reset) and a rising cell
.subckt fall in out vbn vdd
XS out in s 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XT s vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XR out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
C1 out 0 4f
.ends
.subckt rise in out vbp vdd
XS out in s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XT s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XR out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
C1 out 0 4f
.ends

* START falls into a rising driver on frozen bias, then the group of eight, then a falling load
Vin in 0 pwl(0 {vdd} 0.2n {vdd} 0.22n 0)
XD in t0 vbpf vdd rise
XG1 t0 t1 vbn vdd fall
XG2 t1 t2 vbp vdd rise
XG3 t2 t3 vbn vdd fall
XG4 t3 t4 vbp vdd rise
XG5 t4 t5 vbn vdd fall
XG6 t5 t6 vbp vdd rise
XG7 t6 t7 vbn vdd fall
XG8 t7 t8 vbp vdd rise
XL t8 t9 vbnf vdd fall

* the twin, every cell on the frozen bias
XFD in f0 vbpf vdd rise
XF1 f0 f1 vbnf vdd fall
XF2 f1 f2 vbpf vdd rise
XF3 f2 f3 vbnf vdd fall
XF4 f3 f4 vbpf vdd rise
XF5 f4 f5 vbnf vdd fall
XF6 f5 f6 vbpf vdd rise
XF7 f6 f7 vbnf vdd fall
XF8 f7 f8 vbpf vdd rise
XFL f8 f9 vbnf vdd fall

* high once both loads have switched, where the transient stops
Bdone done 0 V = (v(t9) < {vdd/4} && v(f9) < {vdd/4}) ? 1 : 0

.control
set currents = ( 4.1u 21.5u )
let worst = 0
let worst_mv = 0
foreach case 1 2
    set current = $currents[$case]
    alterparam ibranch = $current
    reset
    op
    let vbn0 = v(vbn)
    let vbp0 = v(vbp)
    alter vfn dc = vbn0
    alter vfp dc = vbp0
    * stop once both loads have switched: at ss_cold and 4.1 uA the group takes about 28 ns
    stop when v(done) > 0.5
    tran 10p 100n 0 20p
    * each group cell's delay and its twin's, falling and rising edges in turn
    let change = vector(8)
    let twin = vector(8)
    let index = 0
    foreach cell 1 2 3 4 5 6 7 8
        let previous = $cell - 1
        if $cell % 2 = 1
            meas tran d_$cell trig v(t$&previous) val=$&vhalf rise=1 targ v(t$cell) val=$&vhalf fall=1
            meas tran f_$cell trig v(f$&previous) val=$&vhalf rise=1 targ v(f$cell) val=$&vhalf fall=1
        else
            meas tran d_$cell trig v(t$&previous) val=$&vhalf fall=1 targ v(t$cell) val=$&vhalf rise=1
            meas tran f_$cell trig v(f$&previous) val=$&vhalf fall=1 targ v(f$cell) val=$&vhalf rise=1
        end
        let change[index] = d_$cell - f_$cell
        let twin[index] = f_$cell
        let index = index + 1
    end
    * the load must have switched too, so that the last cell saw its full load
    meas tran load trig v(t8) val=$&vhalf rise=1 targ v(t9) val=$&vhalf fall=1
    let bin = mean(twin)
    let kick = vecmax(abs(change)) / bin
    let start_n = v(vbn)[0]
    let start_p = v(vbp)[0]
    let kick_n = max(vecmax(v(vbn)) - start_n, start_n - vecmin(v(vbn)))
    let kick_p = max(vecmax(v(vbp)) - start_p, start_p - vecmin(v(vbp)))
    let worst = max(worst, kick)
    let worst_mv = max(worst_mv, max(kick_n, kick_p))
    let bin_ps = 1e12 * bin
    let change_ps = 1e12 * change
    let case_lsb = kick
    let vbn_mv = 1000 * kick_n
    let vbp_mv = 1000 * kick_p
    echo "branch current $current A"
    print bin_ps
    print change_ps
    print case_lsb
    print vbn_mv
    print vbp_mv
end
let kick_lsb = worst
let kick_mv = 1000 * worst_mv
print kick_lsb
print kick_mv
.endc
.end
