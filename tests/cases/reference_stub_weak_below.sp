* bias_ref stand-in that sinks a set current waveform: weak_below
.subckt bias_ref VDD VSS IBIAS_TEST VBN VBP VCN VCP
RVCP VCP VSS 1k
I1 IBIAS_TEST VSS pwl(0 0 2u 2.3u 6u 2.3u)
R1 VBN VSS 1k
R2 VBP VSS 1k
R3 VCN VSS 1k
.ends
