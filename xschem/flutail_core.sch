v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} 0 -280 0 0 {name=p2 lab=inp_g}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=inn_g}
C {devices/iopin.sym} 0 -240 0 0 {name=p4 lab=d1}
C {devices/iopin.sym} 0 -220 0 0 {name=p5 lab=d2}
C {devices/iopin.sym} 0 -200 0 0 {name=p6 lab=x}
C {devices/ipin.sym} 0 -180 0 0 {name=p7 lab=y}
C {devices/opin.sym} 0 -160 0 0 {name=p8 lab=ya}
C {devices/ipin.sym} 0 -140 0 0 {name=p9 lab=vba}
C {devices/iopin.sym} 0 -120 0 0 {name=p10 lab=csr}
T {input pair} 200 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -300 0 0 {name=M1 l=2u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.7p as=1.7p pd=11.36u ps=11.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {pair, 20 um2 for 0.9 mv sigma, four fingers so that the dummies sit on cs} 230 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 270 -330 2 0 {name=l1 lab=d1}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l2 lab=inp_g}
C {devices/lab_pin.sym} 270 -270 2 0 {name=l3 lab=cs}
C {devices/lab_pin.sym} 270 -300 2 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -150 0 0 {name=M2 l=2u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.7p as=1.7p pd=11.36u ps=11.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {pair} 230 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 270 -180 2 0 {name=l5 lab=d2}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l6 lab=inn_g}
C {devices/lab_pin.sym} 270 -120 2 0 {name=l7 lab=cs}
C {devices/lab_pin.sym} 270 -150 2 0 {name=l8 lab=VSS}
T {tail} 550 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M0 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=5.44p as=5.44p pd=34.72u ps=34.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {tail, four units of 8u/1u} 580 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -330 2 0 {name=l9 lab=cs}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=y}
C {devices/lab_pin.sym} 620 -270 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 -300 2 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=M0R l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {replica tail, one unit} 580 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -180 2 0 {name=l13 lab=csr}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l14 lab=y}
C {devices/lab_pin.sym} 620 -120 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 -150 2 0 {name=l16 lab=VSS}
T {replica input} 900 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -300 0 0 {name=M1Ra l=2u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.425p as=0.425p pd=3.18u ps=3.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {replica input, quarter of a pair device, two fingers around its twin} 930 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 970 -330 2 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 930 -300 0 0 {name=l18 lab=inp_g}
C {devices/lab_pin.sym} 970 -270 2 0 {name=l19 lab=csr}
C {devices/lab_pin.sym} 970 -300 2 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -150 0 0 {name=M1Rb l=2u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.425p as=0.425p pd=3.18u ps=3.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {replica input, quarter of a pair device, two fingers around its twin} 930 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 970 -180 2 0 {name=l21 lab=x}
C {devices/lab_pin.sym} 930 -150 0 0 {name=l22 lab=inn_g}
C {devices/lab_pin.sym} 970 -120 2 0 {name=l23 lab=csr}
C {devices/lab_pin.sym} 970 -150 2 0 {name=l24 lab=VSS}
T {common gate} 1300 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -300 0 0 {name=MA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {common gate, own well on x} 1330 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1370 -330 2 0 {name=l25 lab=x}
C {devices/lab_pin.sym} 1330 -300 0 0 {name=l26 lab=vba}
C {devices/lab_pin.sym} 1370 -270 2 0 {name=l27 lab=ya}
C {devices/lab_pin.sym} 1370 -300 2 0 {name=l28 lab=x}
