* a MOS line whose drain area lost its value
.subckt pair d g s b
X1 d g s b sg13_lv_nmos ad= pd=3u as=0.4p ps=2u w=1u l=0.5u pre_layout=0
X2 d g s b sg13_lv_nmos ad=0.6p pd=3u as=0.4p ps=2u w=1u l=0.5u pre_layout=0
.ends pair
