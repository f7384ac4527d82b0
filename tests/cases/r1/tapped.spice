* R1 whose middle drives a gate, which the model bench must refuse
.subckt budra_int1 vinp vinn v1p v1n vdd vss
X67 net_23 vinp vss rppd l=36.85u w=1u
X119 net_23 v1p vss rppd l=36.85u w=1u
X1 vdd net_23 vss vss sg13_lv_nmos w=1u l=1u
.ends
