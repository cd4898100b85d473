* fingers with one line cut short
.subckt fingers d g s b in
X1 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
C1 d s 1.5e-15
X2 s g d b sg13_lv_nmos ad=3p pd=8u as=7p ps=20u w=2u l=0.13u pre_layout=0
X3 d g s b sg13_lv_nmos ad=5p pd=12u as=0 ps=0 w=2u l=
X4 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X5 d g s b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X6 in s b rhigh l=2u w=0.5u b=0
X7 d in cap_cmim l=5u w=5u
Rfloat0 in 0 1e15
.ends fingers
