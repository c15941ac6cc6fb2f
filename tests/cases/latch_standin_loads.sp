* Stand-in tap latch: 2 fF on the data pin, 3 fF on the clock pin, and a clock-driven inverter into 10 fF
.subckt tap_latch d clk q vdd vss
Cd d vss 2f
Cc clk vss 3f
XN x clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XP x clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
Cx x vss 10f
Bq q vss v = v(vdd)
.ends
