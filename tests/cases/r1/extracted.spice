* R1 as two halves with wiring capacitance, written after the layout's extraction for the model bench's test
.subckt budra_int1 vinp vinn v1p v1n vdd vss
X0 net_26 v1n vss rppd l=36.85u w=1u
X67 net_23 vinp vss rppd
+ l=36.85u w=1u
X119 net_23 v1p vss rppd l=36.85u w=1u
X184 net_26 vinn vss rppd l=36.85u w=1u
X228 vss vss vss rppd l=36.85u w=1u
X1 v1n v1p vss vss sg13_lv_nmos w=1u l=1u
C0 net_23 vss 1.5f
C1 v1p vss 20f
.ends
