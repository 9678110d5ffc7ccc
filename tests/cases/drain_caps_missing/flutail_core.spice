* flutail_core in the form of the extraction, written for the test
.subckt flutail_core VSS inp_g inn_g d1 d2 x y ya vba csr
X0 cs inn_g d2 VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u pre_layout=0
X1 d1 inp_g cs VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u pre_layout=0
Cw0 VSS d1 4.0e-16
Cw1 cs d1 1.5e-15
Cw6 d1 inp_g 5.2e-16
Cw7 cs inp_g 9.0e-16
.ends flutail_core
