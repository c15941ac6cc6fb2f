* bias_ref stand-in that sinks a set current waveform: overshoot
.subckt bias_ref VDD VSS IBIAS_TEST VBN VBP VCN VCP
RVCP VCP VSS 1k
I1 IBIAS_TEST VSS pwl(0 0 1.2u 12u 1.8u 10u 6u 10u)
R1 VBN VSS 1k
R2 VBP VSS 1k
R3 VCN VSS 1k
.ends
