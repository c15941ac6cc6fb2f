* Supply step of 20 mV in 100 ps on a branch end and its running group, against a twin on held bias
.param ibranch = 4.2u
.param period = 60n
.param width = 36n
.param first = 2n
.param fired = 24
.param tstep = {first + fired*period - 10n}

* step the supply up by 20 mV
Vdd vdd 0 pwl(0 {vdd} {tstep} {vdd} {tstep + 100p} {vdd + 0.02})

* feed the branch end at a set current
Ib vdd br {ibranch}
X1 vdd 0 vbn vbp br vcp vcn bias_local
X2 0 vbn bias_decap

* make the cascode gates from diodes
Icp vcp 0 {ibranch}
XCP1 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2
XCP2 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2
Icn vdd vcn {ibranch}
XCN1 vcn vcn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.4 l=5.5
XCN2 vcn vcn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.4 l=5.5

* hold the operating point's bias for the twin
* The lowpasses hold VBN against VSS and VBP against VDD, so the twin's starvers see the supply step
* but not the branch end's answer to it or the kicks.
EBN bnsense 0 vbn 0 1
RBN bnsense bnheld 1g
CBN bnheld 0 1
EBNQ vbnq 0 bnheld 0 1
EBP bpsense 0 vdd vbp 1
RBP bpsense bpheld 1g
CBP bpheld 0 1
EBPQ vdd vbpq bpheld 0 1

* fire START every period
* START's high level follows the supply, so the drivers' pfet switches stay off after the step.
Vfire fire 0 pulse(1 0 {first} 20p 20p {width} {period})
Bstart start 0 V = v(vdd) * v(fire)

* build the group on the branch end
* A rising driver cell on the same bias fires four falling cells on VBN alternating with four rising
* cells on VBP. The falling load cell sits on the held VBN.
XG0S g0 start g0s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XG0T g0s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XG0R g0 start 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
CG0 g0 0 4f
XG1S g1 g0 g1s 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XG1T g1s vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XG1R g1 g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
CG1 g1 0 4f
XG2S g2 g1 g2s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XG2T g2s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XG2R g2 g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
CG2 g2 0 4f
XG3S g3 g2 g3s 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XG3T g3s vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XG3R g3 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
CG3 g3 0 4f
XG4S g4 g3 g4s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XG4T g4s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XG4R g4 g3 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
CG4 g4 0 4f
XG5S g5 g4 g5s 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XG5T g5s vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XG5R g5 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
CG5 g5 0 4f
XG6S g6 g5 g6s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XG6T g6s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XG6R g6 g5 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
CG6 g6 0 4f
XG7S g7 g6 g7s 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XG7T g7s vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XG7R g7 g6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
CG7 g7 0 4f
XG8S g8 g7 g8s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XG8T g8s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XG8R g8 g7 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
CG8 g8 0 4f
XG9S g9 g8 g9s 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XG9T g9s vbnq 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XG9R g9 g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
CG9 g9 0 4f

* build the twin group on the held bias
XQ0S q0 start q0s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XQ0T q0s vbpq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XQ0R q0 start 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
CQ0 q0 0 4f
XQ1S q1 q0 q1s 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XQ1T q1s vbnq 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XQ1R q1 q0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
CQ1 q1 0 4f
XQ2S q2 q1 q2s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XQ2T q2s vbpq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XQ2R q2 q1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
CQ2 q2 0 4f
XQ3S q3 q2 q3s 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XQ3T q3s vbnq 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XQ3R q3 q2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
CQ3 q3 0 4f
XQ4S q4 q3 q4s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XQ4T q4s vbpq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XQ4R q4 q3 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
CQ4 q4 0 4f
XQ5S q5 q4 q5s 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XQ5T q5s vbnq 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XQ5R q5 q4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
CQ5 q5 0 4f
XQ6S q6 q5 q6s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XQ6T q6s vbpq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XQ6R q6 q5 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
CQ6 q6 0 4f
XQ7S q7 q6 q7s 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XQ7T q7s vbnq 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XQ7R q7 q6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
CQ7 q7 0 4f
XQ8S q8 q7 q8s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XQ8T q8s vbpq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XQ8R q8 q7 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
CQ8 q8 0 4f
XQ9S q9 q8 q9s 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XQ9T q9s vbnq 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XQ9R q9 q8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
CQ9 q9 0 4f

.control
* Each period holds the group's firing and its reset at ss_cold, with rest before the step, which
* starts 10 ns before the firing that is read. The low current fires 24 times first because its
* bias settles the slowest. The high current's sharper edges need steps of 5 ps, or consecutive
* firings before the step read up to 1.2 ps apart at tt_hot.
set currents = ( 4.2u 21u )
set periods = ( 60n 30n )
set widths = ( 36n 5n )
set firings = ( 24 8 )
set steps = ( 20p 5p )
set inputs = ( 0 1 2 3 4 5 6 7 )
set outputs = ( 1 2 3 4 5 6 7 8 )
set into = ( rise fall rise fall rise fall rise fall )
set outof = ( fall rise fall rise fall rise fall rise )
let first = 2n
foreach case 1 2
    alterparam ibranch = $currents[$case]
    alterparam period = $periods[$case]
    alterparam width = $widths[$case]
    alterparam fired = $firings[$case]
    reset
    let period = $periods[$case]
    let width = $widths[$case]
    let fired = $firings[$case]
    let step = first + fired * period - 10n
    let stop = first + (fired + 1) * period
    tran 5p $&stop 0 $steps[$case]
    echo "branch current $currents[$case] A"

    * print every delay on three firings, the two before the step and the one after it, in both
    * groups; each crossing is taken at half the supply of its own moment, because the supply moves
    foreach group g q
        foreach tap 0 1 2 3 4 5 6 7 8
            let level_{$group}{$tap} = v({$group}{$tap}) - v(vdd) / 2
        end
        foreach firing 2 1 0
            let at = first + (fired - $firing) * period
            foreach cell 1 2 3 4 5 6 7 8
                meas tran delay trig level_{$group}{$inputs[$cell]} val=0 $into[$cell]=1 td=$&at targ level_{$group}{$outputs[$cell]} val=0 $outof[$cell]=1 td=$&at
                let delay_{$group}_{$firing}_{$cell} = delay
                print delay_{$group}_{$firing}_{$cell}
            end
        end
    end

    * check the firing and reset times
    let before = first + (fired - 1) * period
    meas tran group_done when level_g8=0 rise=1 td=$&before
    meas tran group_reset when level_g8=0 fall=1 td=$&before
    let chain_ns = 1e9 * (group_done - before)
    let rest_ns = 1e9 * (step - group_reset)
    let width_ns = 1e9 * width
    print chain_ns
    print rest_ns
    print width_ns

    * the bias moves at the firing that is read
    let after = first + fired * period
    meas tran vbn_step find v(vbn) at=$&step
    meas tran vbn_after find v(vbn) at=$&after
    let vsg = v(vdd) - v(vbp)
    meas tran vsg_step find vsg at=$&step
    meas tran vsg_after find vsg at=$&after
    let vbn_change_mv = 1e3 * (vbn_after - vbn_step)
    let vsg_change_mv = 1e3 * (vsg_after - vsg_step)
    print vbn_change_mv
    print vsg_change_mv
end
.endc
.end
