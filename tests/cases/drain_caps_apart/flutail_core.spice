* flutail_core, extracted by Magic
.subckt flutail_core VSS inp_g inn_g d1 d2 x y ya vba csr
X0 cs inn_g d2 VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u pre_layout=0
X1 csr inp_g x VSS sg13_lv_nmos ad=0.2375p pd=1.63u as=0.2375p ps=1.63u w=1.25u l=2u pre_layout=0
X2 cs y VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X3 cs cs cs VSS sg13_lv_nmos ad=0.475p pd=2.88u as=18.8982p ps=0.14986m w=2.5u l=2u pre_layout=0
X4 d2 inn_g cs VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u pre_layout=0
X5 cs cs cs VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0 ps=0 w=2.5u l=2u pre_layout=0
X6 cs cs cs VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0 ps=0 w=2.5u l=2u pre_layout=0
X7 cs inp_g d1 VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u pre_layout=0
X8 cs cs cs VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0 ps=0 w=2.5u l=2u pre_layout=0
X9 csr csr csr VSS sg13_lv_nmos ad=0.425p pd=3.18u as=9.2005p ps=72.50999u w=1.25u l=2u pre_layout=0
X10 VSS VSS VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=53.7478p ps=0.32262m w=4u l=1u pre_layout=0
X11 csr csr csr VSS sg13_lv_nmos ad=0.2375p pd=1.63u as=0 ps=0 w=1.25u l=2u pre_layout=0
X12 x vba ya x sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X13 cs inp_g d1 VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u pre_layout=0
X14 d1 inp_g cs VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u pre_layout=0
X15 csr y VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X16 csr inn_g x VSS sg13_lv_nmos ad=0.2375p pd=1.63u as=0.2375p ps=1.63u w=1.25u l=2u pre_layout=0
X17 cs y VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X18 x inp_g csr VSS sg13_lv_nmos ad=0.2375p pd=1.63u as=0.2375p ps=1.63u w=1.25u l=2u pre_layout=0
X19 VSS y cs VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X20 cs inn_g d2 VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u pre_layout=0
X21 VSS VSS VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=1u pre_layout=0
X22 VSS y csr VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X23 VSS y cs VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X24 cs y VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X25 x inn_g csr VSS sg13_lv_nmos ad=0.2375p pd=1.63u as=0.2375p ps=1.63u w=1.25u l=2u pre_layout=0
X26 VSS y cs VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X27 d1 inp_g cs VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u pre_layout=0
X28 VSS y cs VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X29 d2 inn_g cs VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u pre_layout=0
X30 cs y VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
Cw0 VSS cs 7.47791e-15
Cw1 VSS csr 4.11261e-15
Cw2 VSS d1 4.8461e-16
Cw3 VSS d2 6.4913e-16
Cw4 VSS inn_g 5.2925e-15
Cw5 VSS inp_g 5.67294e-15
Cw6 VSS vba 2.2893e-16
Cw7 VSS x 1.68782e-15
Cw8 VSS y 8.37857e-15
Cw9 VSS ya 1.2069e-16
Cw10 cs csr 1.32599e-15
Cw11 cs d1 6.4469e-16
Cw12 cs d2 1.37439e-15
Cw13 cs inn_g 8.3486e-16
Cw14 cs inp_g 9.3746e-16
Cw15 cs y 1.03708e-15
Cw16 csr d2 2.84e-18
Cw17 csr inn_g 2.4587e-16
Cw18 csr inp_g 2.1061e-16
Cw19 csr x 1.89067e-15
Cw20 csr y 2.5682e-16
Cw21 csr ya 5.569e-17
Cw22 d1 d2 8.9154e-16
Cw23 d1 inn_g 2.2509e-16
Cw24 d1 inp_g 5.5904e-16
Cw25 d1 y 6.61e-18
Cw26 d2 inn_g 5.1724e-16
Cw27 d2 inp_g 1.3498e-16
Cw28 d2 y 8.36e-18
Cw29 inn_g inp_g 4.26724e-15
Cw30 inn_g x 1.0845e-16
Cw31 inn_g y 1.187e-17
Cw32 inp_g vba 4.31e-18
Cw33 inp_g x 1.0884e-16
Cw34 inp_g y 1.18e-17
Cw35 inp_g ya 1.73e-18
Cw36 vba x 4.18e-16
Cw37 vba ya 5.833e-17
Cw38 x ya 1.285e-16
.ends flutail_core
