* Fingers of one NMOS (X2 drawn with drain and source swapped), a shorted dummy,
* a finger of another length, one on another net, a PMOS on the same nets,
* a dummy resistor, a resistor in use and wiring capacitance
.subckt pair d g s b vdd
X1 d g s b sg13_lv_nmos ad=0.6p pd=3u as=0.4p ps=2u w=1u l=0.5u pre_layout=0
X2 s g d b sg13_lv_nmos ad=0.3p pd=1.5u as=0.7p ps=3.5u w=1u l=0.5u pre_layout=0
X3 d g s b sg13_lv_nmos ad=0.6p pd=3u
+ as=0.4p ps=2u w=1u l=0.5u pre_layout=0
X4 b b b b sg13_lv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=0.5u pre_layout=0
X5 d g s b sg13_lv_nmos ad=0.6p pd=3u as=0.4p ps=2u w=1u l=1u pre_layout=0
X6 d g n1 b sg13_lv_nmos ad=0.6p pd=3u as=0.4p ps=2u w=1u l=0.5u pre_layout=0
X7 d g s vdd sg13_lv_pmos ad=0.6p pd=3u as=0.4p ps=2u w=1u l=0.5u pre_layout=0
X8 b b b rppd l=10u w=1u
X9 n1 s b rppd l=10u w=1u
Cw0 d g 1.5e-15
Cw1 g s 2e-16
Cw2 n1 b 3.1e-16
.ends pair
