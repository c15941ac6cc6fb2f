* Stand-in tap latch: an ideal 7 ps delay, a master track-and-hold that holds as the clock rises through VDD/2, a slave that follows the master while the clock is high, and a comparator
.subckt tap_latch d clk q vdd vss
T1 d vss late vss z0=50 td=7p
Rend late vss 50
Bopen open vss v = v(vdd) - v(clk)
S1 late master open vss track
Cmaster master vss 10f
Bmaster copy vss v = v(master)
S2 copy slave clk vss track
Cslave slave vss 10f
Bq q vss v = v(vdd) / 2 * (1 + tanh(200 * (v(slave) - v(vdd) / 2)))
.model track sw vt=0.6 vh=0.001 ron=10 roff=1e12
.ends
