v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=en}
C {devices/opin.sym} 0 -200 0 0 {name=p6 lab=vbd}
C {devices/opin.sym} 0 -180 0 0 {name=p7 lab=vba}
C {devices/opin.sym} 0 -160 0 0 {name=p8 lab=vbt}
C {devices/opin.sym} 0 -140 0 0 {name=p9 lab=vcas}
C {devices/opin.sym} 0 -120 0 0 {name=p10 lab=pd}
T {power-down inverter} 200 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -150 0 0 {name=MIn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {power-down inverter} 230 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 270 -180 2 0 {name=l1 lab=pd}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 270 -120 2 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 270 -150 2 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=MIp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {power-down inverter} 230 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 270 -330 2 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 270 -270 2 0 {name=l7 lab=pd}
C {devices/lab_pin.sym} 270 -300 2 0 {name=l8 lab=VDD}
T {ibias diode} 550 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=Mbn l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {ibias diode, two units} 580 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -330 2 0 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 620 -270 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 -300 2 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mcn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {clamp, takes ibias in power-down} 580 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l17 lab=IBIAS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=pd}
C {devices/lab_pin.sym} 620 30 2 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 620 0 2 0 {name=l20 lab=VSS}
T {vbd branch} 900 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 0 0 0 {name=Mfd l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=5.36u ps=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {2 ua into vbd} 930 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 970 -30 2 0 {name=l21 lab=vbd}
C {devices/lab_pin.sym} 930 0 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 970 30 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 970 0 2 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -300 0 0 {name=Mpd l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=5.36u ps=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {vbd diode} 930 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 970 -330 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 930 -300 0 0 {name=l26 lab=vbd}
C {devices/lab_pin.sym} 970 -270 2 0 {name=l27 lab=vbd}
C {devices/lab_pin.sym} 970 -300 2 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -150 0 0 {name=Mcd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {off in power-down} 930 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 970 -180 2 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 930 -150 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 970 -120 2 0 {name=l31 lab=vbd}
C {devices/lab_pin.sym} 970 -150 2 0 {name=l32 lab=VDD}
T {vba branch} 1250 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=Mfa l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {1 ua into vba} 1280 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -180 2 0 {name=l33 lab=vba}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l34 lab=IBIAS}
C {devices/lab_pin.sym} 1320 -120 2 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1320 -150 2 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MD l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {sets x near vdd - 0.18 v} 1280 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -330 2 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l38 lab=vba}
C {devices/lab_pin.sym} 1320 -270 2 0 {name=l39 lab=vba}
C {devices/lab_pin.sym} 1320 -300 2 0 {name=l40 lab=VDD}
T {dac reference} 1600 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -300 0 0 {name=Mft l=2u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X ad=2.04p as=2.04p pd=16.08u ps=16.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {6 ua, dac reference, sized to charge vbt at start} 1630 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1670 -330 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1630 -300 0 0 {name=l42 lab=vbd}
C {devices/lab_pin.sym} 1670 -270 2 0 {name=l43 lab=vbt}
C {devices/lab_pin.sym} 1670 -300 2 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -150 0 0 {name=Mtd l=9.6u w=465.6u ng=194 m=1 model=sg13_lv_nmos spiceprefix=X ad=79.15p as=79.15p pd=531.6u ps=531.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {dac diode, 194 dac units, each unit 1/194 of the reference} 1630 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1670 -180 2 0 {name=l45 lab=vbt}
C {devices/lab_pin.sym} 1630 -150 0 0 {name=l46 lab=vbt}
C {devices/lab_pin.sym} 1670 -120 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1670 -150 2 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 0 0 0 {name=Mct l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {clamp} 1630 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1670 -30 2 0 {name=l49 lab=vbt}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l50 lab=pd}
C {devices/lab_pin.sym} 1670 30 2 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1670 0 2 0 {name=l52 lab=VSS}
T {cascode bias} 1950 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=Mfc l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {a sixth of the dac reference} 1980 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -330 2 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l54 lab=vbd}
C {devices/lab_pin.sym} 2020 -270 2 0 {name=l55 lab=vcas}
C {devices/lab_pin.sym} 2020 -300 2 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -150 0 0 {name=Mcc l=0.3u w=16u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.72p as=2.72p pd=26.88u ps=26.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {32 dac cascodes, vcas = vbr + vgs} 1980 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -180 2 0 {name=l57 lab=vcas}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l58 lab=vcas}
C {devices/lab_pin.sym} 2020 -120 2 0 {name=l59 lab=vbr}
C {devices/lab_pin.sym} 2020 -150 2 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -150 0 0 {name=Mcr l=9.6u w=76.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X ad=13.06p as=13.06p pd=87.68u ps=87.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {32 dac units at their density, vbr = vbt} 2280 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 -180 2 0 {name=l73 lab=vbr}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=l74 lab=vbr}
C {devices/lab_pin.sym} 2320 -120 2 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2320 -150 2 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Mcc2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {clamp} 1980 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l61 lab=vcas}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l62 lab=pd}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l64 lab=VSS}
T {wire loads} 200 150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 250 230 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 250 200 0 0 {name=l65 lab=IBIAS}
C {devices/lab_pin.sym} 250 260 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 230 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 400 200 0 0 {name=l67 lab=vbd}
C {devices/lab_pin.sym} 400 260 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 550 230 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 550 200 0 0 {name=l69 lab=vbt}
C {devices/lab_pin.sym} 550 260 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 230 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 700 200 0 0 {name=l71 lab=vcas}
C {devices/lab_pin.sym} 700 260 0 0 {name=l72 lab=VSS}
T {line precharge} 2600 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 -300 0 0 {name=Mst3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {threshold stack, gates at vss so the channel is ready at en} 2630 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2670 -330 2 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 2630 -300 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2670 -270 2 0 {name=l79 lab=stack2}
C {devices/lab_pin.sym} 2670 -300 2 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 -150 0 0 {name=Mst2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {threshold stack} 2630 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2670 -180 2 0 {name=l81 lab=stack2}
C {devices/lab_pin.sym} 2630 -150 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 2670 -120 2 0 {name=l83 lab=stack1}
C {devices/lab_pin.sym} 2670 -150 2 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 0 0 0 {name=Mst1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {threshold stack, 0.3 to 0.6 ua} 2630 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2670 -30 2 0 {name=l85 lab=stack1}
C {devices/lab_pin.sym} 2630 0 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 2670 30 2 0 {name=l87 lab=stack0}
C {devices/lab_pin.sym} 2670 0 2 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 150 0 0 {name=Msw l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {switch, long to spread the stack charge over 10 ns} 2630 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2670 120 2 0 {name=l89 lab=stack0}
C {devices/lab_pin.sym} 2630 150 0 0 {name=l90 lab=pd}
C {devices/lab_pin.sym} 2670 180 2 0 {name=l91 lab=follow}
C {devices/lab_pin.sym} 2670 150 2 0 {name=l92 lab=VDD}
T {dac line precharge} 3550 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -300 0 0 {name=Mkp l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {two fingers of the vbd diode, 1 ua at 1 ua in} 3580 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3620 -330 2 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l202 lab=vbd}
C {devices/lab_pin.sym} 3620 -270 2 0 {name=l203 lab=kick}
C {devices/lab_pin.sym} 3620 -300 2 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -150 0 0 {name=Mkr l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {replica of the follower} 3580 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3620 -180 2 0 {name=l205 lab=kick}
C {devices/lab_pin.sym} 3580 -150 0 0 {name=l206 lab=kick}
C {devices/lab_pin.sym} 3620 -120 2 0 {name=l207 lab=krep}
C {devices/lab_pin.sym} 3620 -150 2 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=Mkd l=2.4u w=76.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X ad=13.06p as=13.06p pd=87.68u ps=87.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {dac unit width at a quarter of its length and a quarter of its density, so the line stops up to 40 mv short} 3580 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3620 -30 2 0 {name=l209 lab=krep}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l210 lab=krep}
C {devices/lab_pin.sym} 3620 30 2 0 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 3620 0 2 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 150 0 0 {name=Mks l=2.4u w=76.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X ad=13.06p as=13.06p pd=87.68u ps=87.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {copy of the replica on vbt, turns the follower off at its level} 3580 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3620 120 2 0 {name=l213 lab=kick}
C {devices/lab_pin.sym} 3580 150 0 0 {name=l214 lab=vbt}
C {devices/lab_pin.sym} 3620 180 2 0 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 3620 150 2 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -300 0 0 {name=Mkc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {clamp} 3880 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3920 -330 2 0 {name=l217 lab=kick}
C {devices/lab_pin.sym} 3880 -300 0 0 {name=l218 lab=pd}
C {devices/lab_pin.sym} 3920 -270 2 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 3920 -300 2 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -150 0 0 {name=Mbe l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {off in power-down, long so that the follower leaks under 0.5 na at ff_hot} 3880 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3920 -180 2 0 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 3880 -150 0 0 {name=l222 lab=pd}
C {devices/lab_pin.sym} 3920 -120 2 0 {name=l223 lab=ksup}
C {devices/lab_pin.sym} 3920 -150 2 0 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 0 0 0 {name=Mkf l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=5.36u ps=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {follower, four replicas, 12 ua peak into vbt at ss_cold} 3880 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3920 -30 2 0 {name=l225 lab=ksup}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l226 lab=kick}
C {devices/lab_pin.sym} 3920 30 2 0 {name=l227 lab=vbt}
C {devices/lab_pin.sym} 3920 0 2 0 {name=l228 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 430 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
T {wire along the 32-finger copy} 3580 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3600 400 0 0 {name=l229 lab=kick}
C {devices/lab_pin.sym} 3600 460 0 0 {name=l230 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3750 430 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
T {wire along the 32-finger replica} 3730 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3750 400 0 0 {name=l231 lab=krep}
C {devices/lab_pin.sym} 3750 460 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -300 0 0 {name=Mrf l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {replica of the follower} 2930 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2970 -330 2 0 {name=l93 lab=follow}
C {devices/lab_pin.sym} 2930 -300 0 0 {name=l94 lab=follow}
C {devices/lab_pin.sym} 2970 -270 2 0 {name=l95 lab=replica}
C {devices/lab_pin.sym} 2970 -300 2 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -150 0 0 {name=Mrd l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {half of the ibias diode} 2930 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2970 -180 2 0 {name=l97 lab=replica}
C {devices/lab_pin.sym} 2930 -150 0 0 {name=l98 lab=replica}
C {devices/lab_pin.sym} 2970 -120 2 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 2970 -150 2 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 0 0 0 {name=Msn l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {copy of the ibias diode, turns the follower off above the threshold} 2930 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2970 -30 2 0 {name=l101 lab=follow}
C {devices/lab_pin.sym} 2930 0 0 0 {name=l102 lab=IBIAS}
C {devices/lab_pin.sym} 2970 30 2 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2970 0 2 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 150 0 0 {name=Mcf l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {clamp} 2930 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2970 120 2 0 {name=l105 lab=follow}
C {devices/lab_pin.sym} 2930 150 0 0 {name=l106 lab=pd}
C {devices/lab_pin.sym} 2970 180 2 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2970 150 2 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -300 0 0 {name=Men l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {off in power-down, else the follower leaks 50 na} 3230 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3270 -330 2 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 3230 -300 0 0 {name=l110 lab=pd}
C {devices/lab_pin.sym} 3270 -270 2 0 {name=l111 lab=boost}
C {devices/lab_pin.sym} 3270 -300 2 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 -150 0 0 {name=Mfo l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=5.36u ps=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {follower, four replicas, brings the line near its working voltage} 3230 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3270 -180 2 0 {name=l113 lab=boost}
C {devices/lab_pin.sym} 3230 -150 0 0 {name=l114 lab=follow}
C {devices/lab_pin.sym} 3270 -120 2 0 {name=l115 lab=IBIAS}
C {devices/lab_pin.sym} 3270 -150 2 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 850 230 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 850 200 0 0 {name=l117 lab=follow}
C {devices/lab_pin.sym} 850 260 0 0 {name=l118 lab=VSS}
T {follow: 1 fF for each device on it but one} 800 290 0 0 0.2 0.2 {}
