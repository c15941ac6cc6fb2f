* Stand-in tap latch with no path from the clock to the tap: 2 fF on the data pin
.subckt tap_latch d clk q vdd vss
Cd d vss 2f
Bq q vss v = v(vdd)
.ends
