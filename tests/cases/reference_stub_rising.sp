* bias_ref stand-in whose current rises by 1% for each 0.1 V of supply
.subckt bias_ref VDD VSS IBIAS_TEST VBN VBP VCN VCP
RVCP VCP VSS 1k
B1 IBIAS_TEST VSS I = 10u * (1 + 0.1 * (V(VDD, VSS) - 1.2))
R1 VBN VSS 1k
R2 VBP VSS 1k
R3 VCN VSS 1k
.ends
