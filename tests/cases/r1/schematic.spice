* R1 as one strip, written for the model bench's test of its R1 reading
.subckt budra_int1 vinp vinn v1p v1n vdd vss
xr1p vinp v1p vss rppd w=1u l=73.7u b=0
xr1n vinn v1n vss rppd w=1u l=73.7u b=0
xm1 v1n v1p vss vss sg13_lv_nmos w=1u l=1u
.ends
.subckt budra_dac v1p v1n vss
xr1 v1p vss vss rppd w=1u l=99u b=0
.ends
