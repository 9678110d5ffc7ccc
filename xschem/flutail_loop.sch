v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=vbd}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=pd}
C {devices/iopin.sym} 0 -200 0 0 {name=p6 lab=x}
C {devices/opin.sym} 0 -180 0 0 {name=p7 lab=y}
C {devices/iopin.sym} 0 -160 0 0 {name=p8 lab=csr}
T {reference and sink} 200 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=Mref l=2u w=11u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X ad=2.04p as=2.04p pd=16.08u ps=16.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {iref 5.5 ua, eleven units} 230 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 270 -330 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l2 lab=vbd}
C {devices/lab_pin.sym} 270 -270 2 0 {name=l3 lab=x}
C {devices/lab_pin.sym} 270 -300 2 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -150 0 0 {name=Ms l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {is 0.5 ua, half unit} 230 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 270 -180 2 0 {name=l5 lab=y}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 270 -120 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 270 -150 2 0 {name=l8 lab=VSS}
T {loop filter} 550 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 620 -300 0 0 {name=Cc model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {dominant pole, 0.6 pf} 580 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=Mcl l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {clamp in power-down} 580 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -180 2 0 {name=l11 lab=y}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l12 lab=pd}
C {devices/lab_pin.sym} 620 -120 2 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 620 -150 2 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 850 -220 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {wire} 830 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 850 -250 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} 850 -190 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 950 -220 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {wire} 930 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 950 -250 0 0 {name=l17 lab=csr}
C {devices/lab_pin.sym} 950 -190 0 0 {name=l18 lab=VSS}
T {common-mode floor} 1100 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -300 0 0 {name=Mfp l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {0.5 ua, one unit of mref, off in power-down with vbd} 1130 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1170 -330 2 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1130 -300 0 0 {name=l20 lab=vbd}
C {devices/lab_pin.sym} 1170 -270 2 0 {name=l21 lab=vfl}
C {devices/lab_pin.sym} 1170 -300 2 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -150 0 0 {name=Mfd l=5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {diode for vfl, 0.41 to 0.50 v over the corners, well under the 0.65 v end of the range} 1130 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1170 -180 2 0 {name=l23 lab=vfl}
C {devices/lab_pin.sym} 1130 -150 0 0 {name=l24 lab=vfl}
C {devices/lab_pin.sym} 1170 -120 2 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1170 -150 2 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 0 0 0 {name=Mfc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {clamp of vfl in power-down, keeps m1rc off} 1130 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1170 -30 2 0 {name=l27 lab=vfl}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l28 lab=pd}
C {devices/lab_pin.sym} 1170 30 2 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1170 0 2 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=M1Rc l=2u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.85p as=0.85p pd=6.36u ps=6.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {floor input, as m1ra and m1rb together, carries the replica current once both inputs fall below vfl} 1480 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -330 2 0 {name=l31 lab=x}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l32 lab=vfl}
C {devices/lab_pin.sym} 1520 -270 2 0 {name=l33 lab=csr}
C {devices/lab_pin.sym} 1520 -300 2 0 {name=l34 lab=VSS}
