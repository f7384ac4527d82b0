.subckt top a b vss
xshort a b vss leaf l=10u
xlong a b vss leaf
xpair a b vss leaf m=2
xgate a b vss sg13g2_inv_1
cw a vss 10f
.ends top

.subckt leaf a b vss l=4u
xm a b vss vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr a n vss rppd w=1u l={l}
+ b=0
xc n b cap_cmim w=10u l=10u
.ends leaf
