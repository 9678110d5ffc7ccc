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
