* Stand-in tap latch that is transparent while the clock is low: an ideal 7 ps delay, one track-and-hold that holds as the clock rises through VDD/2, and a comparator, so its output takes the new value before the measured edge
.subckt tap_latch d clk q vdd vss
T1 d vss late vss z0=50 td=7p
Rend late vss 50
Bopen open vss v = v(vdd) - v(clk)
S1 late held open vss track
Chold held vss 10f
Bq q vss v = v(vdd) / 2 * (1 + tanh(200 * (v(held) - v(vdd) / 2)))
.model track sw vt=0.6 vh=0.001 ron=10 roff=1e12
.ends
