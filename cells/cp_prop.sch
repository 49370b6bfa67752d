v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=loop_en}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=i_bias}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=v_mid}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=v_prop}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=vss}
T {Proportional charge pump and filter} -400 -480 0 0 0.4 0.4 {}
T {Bias mirrors} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD l=2u w=384u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=76.56p ad=72.96p ps=420.8u pd=396.2u
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=i_bias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=i_bias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {W=384u L=2u: twice MPU, so each pump leg carries half of i_bias (4 uA a unit)} 80 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPU l=2u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=40.08p ad=36.48p ps=222.7u pd=198.1u
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=i_bias}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=up_src}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {UP source, half of MPD. W/L=96: Vdsat under 0.15 V at ss, icp 15} 680 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPR l=2u w=186.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=38.91p ad=35.42p ps=216.4u pd=192.5u
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=i_bias}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=dn_gate}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=vdd}
T {MPU less 3%: feeds the DN diode. Its drain sits about 0.5 V lower than MPU's,
which gains this L=2u device about 3%} 1280 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MND l=4u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.64p ad=18.24p ps=117.2u pd=100.6u
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=dn_gate}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=dn_gate}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=vss}
T {W=96u L=4u: Vdsat about 0.12 V at 60 uA, L=4u against DIBL} 1880 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNS l=4u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.64p ad=18.24p ps=117.2u pd=100.6u
}
C {devices/lab_pin.sym} 20 130 0 1 {name=l17 lab=dn_src}
C {devices/lab_pin.sym} -20 160 0 0 {name=l18 lab=dn_gate}
C {devices/lab_pin.sym} 20 190 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l20 lab=vss}
T {copy of MND: DN sink, its drain held by the cascode switch} 80 150 0 0 0.2 0.2 {}
T {Steering} 0 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MPSP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u
}
C {devices/lab_pin.sym} 20 430 0 1 {name=l21 lab=up_src}
C {devices/lab_pin.sym} -20 460 0 0 {name=l22 lab=up_prop_b}
C {devices/lab_pin.sym} 20 490 0 1 {name=l23 lab=v_prop}
C {devices/lab_pin.sym} 20 460 0 1 {name=l24 lab=vdd}
T {W=6u: cascode on v_cp, saturated down to 0.1 V across it} 80 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 460 0 0 {name=MPSD l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u
}
C {devices/lab_pin.sym} 620 430 0 1 {name=l25 lab=up_src}
C {devices/lab_pin.sym} 580 460 0 0 {name=l26 lab=up_dump_b}
C {devices/lab_pin.sym} 620 490 0 1 {name=l27 lab=dump}
C {devices/lab_pin.sym} 620 460 0 1 {name=l28 lab=vdd}
T {same as MPSP so up_src sees one load} 680 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 460 0 0 {name=MNSP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u
}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l29 lab=v_prop}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l30 lab=dn_prop}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l31 lab=dn_src}
C {devices/lab_pin.sym} 1220 460 0 1 {name=l32 lab=vss}
T {W=3u: cascode on v_cn, saturated down to 0.1 V across it} 1280 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 460 0 0 {name=MNSD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u
}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l33 lab=dump}
C {devices/lab_pin.sym} 1780 460 0 0 {name=l34 lab=dn_dump}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l35 lab=dn_src}
C {devices/lab_pin.sym} 1820 460 0 1 {name=l36 lab=vss}
T {same as MNSP} 1880 450 0 0 0.2 0.2 {}
T {Switch gating} 0 690 0 0 0.3 0.3 {}
T {Full-swing gates: up_on and dn_on are high while a pulse is on and loop_en is high, up_off and dn_off are their
complements. Each gate is skewed so that a switch turns on through a fast edge and its partner turns off through a
slow one. The source and the sink then always have a path, and no charge builds up on up_src or dn_src.} 600 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 20 730 0 1 {name=l37 lab=loop_en_b}
C {devices/lab_pin.sym} -20 760 0 0 {name=l38 lab=loop_en}
C {devices/lab_pin.sym} 20 790 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 760 0 1 {name=l40 lab=vss}
T {min inverter, static} 80 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 760 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 620 730 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 580 760 0 0 {name=l42 lab=loop_en}
C {devices/lab_pin.sym} 620 790 0 1 {name=l43 lab=loop_en_b}
C {devices/lab_pin.sym} 620 760 0 1 {name=l44 lab=vdd}
T {min inverter, static} 680 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 760 0 0 {name=MNA1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u
}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l45 lab=up_off}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l46 lab=up}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l47 lab=nand_up}
C {devices/lab_pin.sym} 1220 760 0 1 {name=l48 lab=vss}
T {W=0.4u: slow fall, MPSD turns off after MPSP is on; up input 2.4u} 1280 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 760 0 0 {name=MNA2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u
}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l49 lab=nand_up}
C {devices/lab_pin.sym} 1780 760 0 0 {name=l50 lab=loop_en}
C {devices/lab_pin.sym} 1820 790 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1820 760 0 1 {name=l52 lab=vss}
T {stack partner of MNA1} 1880 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=MPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {devices/lab_pin.sym} 20 890 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} -20 920 0 0 {name=l54 lab=up}
C {devices/lab_pin.sym} 20 950 0 1 {name=l55 lab=up_off}
C {devices/lab_pin.sym} 20 920 0 1 {name=l56 lab=vdd}
T {W=2u: fast rise, MPSD is on before MPSP turns off} 80 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 920 0 0 {name=MPA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {devices/lab_pin.sym} 620 890 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 580 920 0 0 {name=l58 lab=loop_en}
C {devices/lab_pin.sym} 620 950 0 1 {name=l59 lab=up_off}
C {devices/lab_pin.sym} 620 920 0 1 {name=l60 lab=vdd}
T {matches MPA1} 680 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 920 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {devices/lab_pin.sym} 1220 890 0 1 {name=l61 lab=up_on}
C {devices/lab_pin.sym} 1180 920 0 0 {name=l62 lab=upb}
C {devices/lab_pin.sym} 1220 950 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 920 0 1 {name=l64 lab=vss}
T {W=0.3u: slow fall, MPSP turns off after MPSD is on; upb input 5.3u} 1280 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 920 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {devices/lab_pin.sym} 1820 890 0 1 {name=l65 lab=up_on}
C {devices/lab_pin.sym} 1780 920 0 0 {name=l66 lab=loop_en_b}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1820 920 0 1 {name=l68 lab=vss}
T {matches MNB1} 1880 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MPB1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u
}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l70 lab=loop_en_b}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l71 lab=nor_up}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l72 lab=vdd}
T {stack partner of MPB2} 80 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1080 0 0 {name=MPB2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u
}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l73 lab=nor_up}
C {devices/lab_pin.sym} 580 1080 0 0 {name=l74 lab=upb}
C {devices/lab_pin.sym} 620 1110 0 1 {name=l75 lab=up_on}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l76 lab=vdd}
T {W=5u: fast series rise, MPSP turns on early} 680 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1080 0 0 {name=MNC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {devices/lab_pin.sym} 1220 1050 0 1 {name=l77 lab=dn_off}
C {devices/lab_pin.sym} 1180 1080 0 0 {name=l78 lab=dn}
C {devices/lab_pin.sym} 1220 1110 0 1 {name=l79 lab=nand_dn}
C {devices/lab_pin.sym} 1220 1080 0 1 {name=l80 lab=vss}
T {W=2u: fast series fall, MNSP turns on early; dn input 2.5u} 1280 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1080 0 0 {name=MNC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {devices/lab_pin.sym} 1820 1050 0 1 {name=l81 lab=nand_dn}
C {devices/lab_pin.sym} 1780 1080 0 0 {name=l82 lab=loop_en}
C {devices/lab_pin.sym} 1820 1110 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1820 1080 0 1 {name=l84 lab=vss}
T {stack partner of MNC1} 1880 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1240 0 0 {name=MPC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l86 lab=dn}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l87 lab=dn_off}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l88 lab=vdd}
T {W=0.5u: slow rise, MNSP turns off after MNSD is on} 80 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1240 0 0 {name=MPC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 620 1210 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 580 1240 0 0 {name=l90 lab=loop_en}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l91 lab=dn_off}
C {devices/lab_pin.sym} 620 1240 0 1 {name=l92 lab=vdd}
T {matches MPC1} 680 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1240 0 0 {name=MNF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 1220 1210 0 1 {name=l93 lab=dn_on}
C {devices/lab_pin.sym} 1180 1240 0 0 {name=l94 lab=dnb}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1220 1240 0 1 {name=l96 lab=vss}
T {W=1u: fast fall, MNSD is on before MNSP turns off; dnb input 2.3u} 1280 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1240 0 0 {name=MNF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 1820 1210 0 1 {name=l97 lab=dn_on}
C {devices/lab_pin.sym} 1780 1240 0 0 {name=l98 lab=loop_en_b}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1820 1240 0 1 {name=l100 lab=vss}
T {matches MNF1} 1880 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPF1 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.442p ad=0.442p ps=3.28u pd=3.28u
}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l102 lab=loop_en_b}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l103 lab=nor_dn}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l104 lab=vdd}
T {stack partner of MPF2} 80 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MPF2 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.442p ad=0.442p ps=3.28u pd=3.28u
}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l105 lab=nor_dn}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l106 lab=dnb}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l107 lab=dn_on}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l108 lab=vdd}
T {W=1.3u: slow series rise, MNSD turns off after MNSP is on} 680 1390 0 0 0.2 0.2 {}
T {Hold gate} 0 1630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MNH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l109 lab=v_prop}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l110 lab=loop_en_b}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l111 lab=v_mid}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l112 lab=vss}
T {min size: carries only leakage} 80 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1700 0 0 {name=MPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 620 1670 0 1 {name=l113 lab=v_mid}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l114 lab=loop_en}
C {devices/lab_pin.sym} 620 1730 0 1 {name=l115 lab=v_prop}
C {devices/lab_pin.sym} 620 1700 0 1 {name=l116 lab=vdd}
T {min size: carries only leakage} 680 1690 0 0 0.2 0.2 {}
T {Dump follower} 0 1930 0 0 0.3 0.3 {}
T {The dump node follows v_mid, not v_prop. C_p slows v_prop to icp x 4 uA / 1.5 pF, so at lock it stays within
a fraction of a mV of v_mid, and a single-pair follower could not cover v_prop from 0.3 to 0.9 V.} 600 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNT l=4u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u
}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l117 lab=ota_tail}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l118 lab=dn_gate}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l120 lab=vss}
T {1/8 of MND: 4 uA tail at icp 8} 80 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MNI1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l121 lab=ota_load}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l122 lab=v_mid}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l123 lab=ota_tail}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l124 lab=vss}
T {W=4u L=1u: Vgs 0.33 V leaves 0.27 V on MNT} 680 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MNI2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l125 lab=dump}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l126 lab=dump}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l127 lab=ota_tail}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l128 lab=vss}
T {copy of MNI1, follower feedback} 1280 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=MPL1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l130 lab=ota_load}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l131 lab=ota_load}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l132 lab=vdd}
T {W=4u L=1u: load mirror} 1880 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MPL2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l134 lab=ota_load}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l135 lab=dump}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l136 lab=vdd}
T {copy of MPL1} 80 2150 0 0 0.2 0.2 {}
T {Filter} 0 2390 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2460 0 0 {name=RP w=1e-6 l=30.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l137 lab=v_prop}
C {devices/lab_pin.sym} 0 2490 0 1 {name=l138 lab=v_mid}
T {W=1u L=30.4u: 8.0 kohm, R_p for K_p T with 4 uA a unit} 40 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2460 0 0 {name=CP model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2430 0 1 {name=l139 lab=v_prop}
C {devices/lab_pin.sym} 600 2490 0 1 {name=l140 lab=v_mid}
T {31.6u square: 1.5 pF, pole 13 MHz as before} 640 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2460 0 0 {name=CD model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2430 0 1 {name=l141 lab=dump}
C {devices/lab_pin.sym} 1200 2490 0 1 {name=l142 lab=vss}
T {0.5 pF: holds dump through single UP or DN pulses} 1240 2450 0 0 0.2 0.2 {}
T {Wire load} 0 2590 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2660 0 0 {name=CW1 model=cparasitic C=2.1f spiceprefix=X}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l143 lab=up}
C {devices/lab_pin.sym} 0 2690 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 2660 0 0 {name=CW2 model=cparasitic C=2.1f spiceprefix=X}
C {devices/lab_pin.sym} 250 2630 0 1 {name=l145 lab=upb}
C {devices/lab_pin.sym} 250 2690 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 2660 0 0 {name=CW3 model=cparasitic C=2.1f spiceprefix=X}
C {devices/lab_pin.sym} 500 2630 0 1 {name=l147 lab=dn}
C {devices/lab_pin.sym} 500 2690 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2660 0 0 {name=CW4 model=cparasitic C=2.1f spiceprefix=X}
C {devices/lab_pin.sym} 750 2630 0 1 {name=l149 lab=dnb}
C {devices/lab_pin.sym} 750 2690 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2660 0 0 {name=CW5 model=cparasitic C=6.1f spiceprefix=X}
C {devices/lab_pin.sym} 1000 2630 0 1 {name=l151 lab=loop_en}
C {devices/lab_pin.sym} 1000 2690 0 1 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 2660 0 0 {name=CW6 model=cparasitic C=6.1f spiceprefix=X}
C {devices/lab_pin.sym} 1250 2630 0 1 {name=l153 lab=loop_en_b}
C {devices/lab_pin.sym} 1250 2690 0 1 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2660 0 0 {name=CW7 model=cparasitic C=5.2f spiceprefix=X}
C {devices/lab_pin.sym} 1500 2630 0 1 {name=l155 lab=i_bias}
C {devices/lab_pin.sym} 1500 2690 0 1 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1750 2660 0 0 {name=CW8 model=cparasitic C=7.5f spiceprefix=X}
C {devices/lab_pin.sym} 1750 2630 0 1 {name=l157 lab=v_mid}
C {devices/lab_pin.sym} 1750 2690 0 1 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2820 0 0 {name=CW9 model=cparasitic C=7.8f spiceprefix=X}
C {devices/lab_pin.sym} 0 2790 0 1 {name=l159 lab=v_prop}
C {devices/lab_pin.sym} 0 2850 0 1 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 2820 0 0 {name=CW10 model=cparasitic C=18.7f spiceprefix=X}
C {devices/lab_pin.sym} 250 2790 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 250 2850 0 1 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 2820 0 0 {name=CW11 model=cparasitic C=2.0f spiceprefix=X}
C {devices/lab_pin.sym} 500 2790 0 1 {name=l163 lab=up_prop_b}
C {devices/lab_pin.sym} 500 2850 0 1 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2820 0 0 {name=CW12 model=cparasitic C=2.0f spiceprefix=X}
C {devices/lab_pin.sym} 750 2790 0 1 {name=l165 lab=up_dump_b}
C {devices/lab_pin.sym} 750 2850 0 1 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2820 0 0 {name=CW13 model=cparasitic C=2.0f spiceprefix=X}
C {devices/lab_pin.sym} 1000 2790 0 1 {name=l167 lab=dn_prop}
C {devices/lab_pin.sym} 1000 2850 0 1 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 2820 0 0 {name=CW14 model=cparasitic C=2.0f spiceprefix=X}
C {devices/lab_pin.sym} 1250 2790 0 1 {name=l169 lab=dn_dump}
C {devices/lab_pin.sym} 1250 2850 0 1 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2820 0 0 {name=CW15 model=cparasitic C=0.7f spiceprefix=X}
C {devices/lab_pin.sym} 1500 2790 0 1 {name=l171 lab=nand_up}
C {devices/lab_pin.sym} 1500 2850 0 1 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1750 2820 0 0 {name=CW16 model=cparasitic C=0.7f spiceprefix=X}
C {devices/lab_pin.sym} 1750 2790 0 1 {name=l173 lab=nand_dn}
C {devices/lab_pin.sym} 1750 2850 0 1 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2980 0 0 {name=CW17 model=cparasitic C=0.7f spiceprefix=X}
C {devices/lab_pin.sym} 0 2950 0 1 {name=l175 lab=nor_up}
C {devices/lab_pin.sym} 0 3010 0 1 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 2980 0 0 {name=CW18 model=cparasitic C=0.7f spiceprefix=X}
C {devices/lab_pin.sym} 250 2950 0 1 {name=l177 lab=nor_dn}
C {devices/lab_pin.sym} 250 3010 0 1 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 2980 0 0 {name=CW19 model=cparasitic C=2.4f spiceprefix=X}
C {devices/lab_pin.sym} 500 2950 0 1 {name=l179 lab=up_src}
C {devices/lab_pin.sym} 500 3010 0 1 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2980 0 0 {name=CW20 model=cparasitic C=2.4f spiceprefix=X}
C {devices/lab_pin.sym} 750 2950 0 1 {name=l181 lab=dn_src}
C {devices/lab_pin.sym} 750 3010 0 1 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2980 0 0 {name=CW21 model=cparasitic C=5.5f spiceprefix=X}
C {devices/lab_pin.sym} 1000 2950 0 1 {name=l183 lab=dn_gate}
C {devices/lab_pin.sym} 1000 3010 0 1 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 2980 0 0 {name=CW22 model=cparasitic C=5.8f spiceprefix=X}
C {devices/lab_pin.sym} 1250 2950 0 1 {name=l185 lab=dump}
C {devices/lab_pin.sym} 1250 3010 0 1 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2980 0 0 {name=CW23 model=cparasitic C=1.4f spiceprefix=X}
C {devices/lab_pin.sym} 1500 2950 0 1 {name=l187 lab=ota_tail}
C {devices/lab_pin.sym} 1500 3010 0 1 {name=l188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1750 2980 0 0 {name=CW24 model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 1750 2950 0 1 {name=l189 lab=ota_load}
C {devices/lab_pin.sym} 1750 3010 0 1 {name=l190 lab=vss}
T {Cascode gate levels of the switches} 0 2900 0 0 0.3 0.3 {}
T {The switches' on-level is v_cn or v_cp instead of a rail, so each switch works as a cascode and its source or sink sees the same drain voltage from v_prop 0.3 V to 0.9 V.} 0 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPCN l=2u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=4.56p ps=49.36u pd=24.76u
}
C {devices/lab_pin.sym} 20 2970 0 1 {name=lcMPCNd lab=vdd}
C {devices/lab_pin.sym} -20 3000 0 0 {name=lcMPCNg lab=i_bias}
C {devices/lab_pin.sym} 20 3030 0 1 {name=lcMPCNs lab=v_cn}
C {devices/lab_pin.sym} 20 3000 0 1 {name=lcMPCNb lab=vdd}
T {1/16 of MPD: v_cn leg current} 80 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=MNCR l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u
}
C {devices/lab_pin.sym} 620 2970 0 1 {name=lcMNCRd lab=v_cn}
C {devices/lab_pin.sym} 580 3000 0 0 {name=lcMNCRg lab=v_cn}
C {devices/lab_pin.sym} 620 3030 0 1 {name=lcMNCRs lab=cn_low}
C {devices/lab_pin.sym} 620 3000 0 1 {name=lcMNCRb lab=vss}
T {MNSP at its current density: one switch Vgs} 680 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=MNCL l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u
}
C {devices/lab_pin.sym} 1220 2970 0 1 {name=lcMNCLd lab=cn_low}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=lcMNCLg lab=cn_low}
C {devices/lab_pin.sym} 1220 3030 0 1 {name=lcMNCLs lab=vss}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=lcMNCLb lab=vss}
T {1/8 the W/L of MNS at 1/8 its current: dn_src sits at MND's own Vgs, so MNS
copies MND at its own drain voltage, and the switch opens fully at v_prop 0.3 V} 1280 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3000 0 0 {name=MNCP l=4u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u
}
C {devices/lab_pin.sym} 1820 2970 0 1 {name=lcMNCPd lab=v_cp}
C {devices/lab_pin.sym} 1780 3000 0 0 {name=lcMNCPg lab=dn_gate}
C {devices/lab_pin.sym} 1820 3030 0 1 {name=lcMNCPs lab=vss}
C {devices/lab_pin.sym} 1820 3000 0 1 {name=lcMNCPb lab=vss}
T {1/8 of MND: v_cp leg current} 1880 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MPCR l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u
}
C {devices/lab_pin.sym} 20 3270 0 1 {name=lcMPCRd lab=cp_high}
C {devices/lab_pin.sym} -20 3300 0 0 {name=lcMPCRg lab=v_cp}
C {devices/lab_pin.sym} 20 3330 0 1 {name=lcMPCRs lab=v_cp}
C {devices/lab_pin.sym} 20 3300 0 1 {name=lcMPCRb lab=vdd}
T {MPSP at its current density: one switch Vsg} 80 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3300 0 0 {name=MPCL l=2u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=4.56p ps=49.36u pd=24.76u
}
C {devices/lab_pin.sym} 620 3270 0 1 {name=lcMPCLd lab=vdd}
C {devices/lab_pin.sym} 580 3300 0 0 {name=lcMPCLg lab=cp_high}
C {devices/lab_pin.sym} 620 3330 0 1 {name=lcMPCLs lab=cp_high}
C {devices/lab_pin.sym} 620 3300 0 1 {name=lcMPCLb lab=vdd}
T {1/8 the W/L of MPU at 1/8 its current: up_src sits at MPD's own Vsg below vdd,
which leaves MPU saturated at v_prop 0.9 V with 100 uA (icp 15, ff, 125 C)} 680 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3300 0 0 {name=CCN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 3270 0 1 {name=lccn1 lab=v_cn}
C {devices/lab_pin.sym} 1200 3330 0 1 {name=lccn2 lab=vss}
T {1 pF: holds v_cn through the drivers' switching charge} 1260 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 3300 0 0 {name=CCP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 3270 0 1 {name=lccp1 lab=vdd}
C {devices/lab_pin.sym} 1800 3330 0 1 {name=lccp2 lab=v_cp}
T {1 pF: holds v_cp through the drivers' switching charge} 1860 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 3300 0 0 {name=CW30 model=cparasitic C=3.5f spiceprefix=X}
C {devices/lab_pin.sym} 2400 3270 0 1 {name=lcw30a lab=v_cn}
C {devices/lab_pin.sym} 2400 3330 0 1 {name=lcw30b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2560 3300 0 0 {name=CW31 model=cparasitic C=3.5f spiceprefix=X}
C {devices/lab_pin.sym} 2560 3270 0 1 {name=lcw31a lab=v_cp}
C {devices/lab_pin.sym} 2560 3330 0 1 {name=lcw31b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2720 3300 0 0 {name=CW32 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2720 3270 0 1 {name=lcw32a lab=cn_low}
C {devices/lab_pin.sym} 2720 3330 0 1 {name=lcw32b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2880 3300 0 0 {name=CW33 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2880 3270 0 1 {name=lcw33a lab=cp_high}
C {devices/lab_pin.sym} 2880 3330 0 1 {name=lcw33b lab=vss}
T {Switch drivers} 0 3500 0 0 0.3 0.3 {}
T {Each switch gate is driven by its own inverter between the rail and v_cp or v_cn, fed from the full-swing gates above.
The switch conducts only in the last 0.1 V of the swing, so the pulls towards v_cp and v_cn are wide enough to
finish that swing well inside the 150 ps reset pulse.} 0 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=MNUP l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.38p ad=1.33p ps=15.36u pd=7.76u
}
C {devices/lab_pin.sym} 20 3670 0 1 {name=ld1 lab=up_prop_b}
C {devices/lab_pin.sym} -20 3700 0 0 {name=ld2 lab=up_on}
C {devices/lab_pin.sym} 20 3730 0 1 {name=ld3 lab=v_cp}
C {devices/lab_pin.sym} 20 3700 0 1 {name=ld4 lab=vss}
T {W=7u: pulls MPSP's gate to v_cp inside the reset pulse} 80 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3700 0 0 {name=MPUP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {devices/lab_pin.sym} 620 3670 0 1 {name=ld5 lab=vdd}
C {devices/lab_pin.sym} 580 3700 0 0 {name=ld6 lab=up_on}
C {devices/lab_pin.sym} 620 3730 0 1 {name=ld7 lab=up_prop_b}
C {devices/lab_pin.sym} 620 3700 0 1 {name=ld8 lab=vdd}
T {W=2u: a quarter of MNUP, enough to turn MPSP off} 680 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3700 0 0 {name=MNUD l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.38p ad=1.33p ps=15.36u pd=7.76u
}
C {devices/lab_pin.sym} 1220 3670 0 1 {name=ld9 lab=up_dump_b}
C {devices/lab_pin.sym} 1180 3700 0 0 {name=ld10 lab=up_off}
C {devices/lab_pin.sym} 1220 3730 0 1 {name=ld11 lab=v_cp}
C {devices/lab_pin.sym} 1220 3700 0 1 {name=ld12 lab=vss}
T {same as MNUP, for MPSD} 1280 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3700 0 0 {name=MPUD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {devices/lab_pin.sym} 1820 3670 0 1 {name=ld13 lab=vdd}
C {devices/lab_pin.sym} 1780 3700 0 0 {name=ld14 lab=up_off}
C {devices/lab_pin.sym} 1820 3730 0 1 {name=ld15 lab=up_dump_b}
C {devices/lab_pin.sym} 1820 3700 0 1 {name=ld16 lab=vdd}
T {same as MPUP} 1880 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MPDP l=0.13u w=18.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.903p ad=3.515p ps=29.87u pd=20.02u
}
C {devices/lab_pin.sym} 20 3870 0 1 {name=ld17 lab=v_cn}
C {devices/lab_pin.sym} -20 3900 0 0 {name=ld18 lab=dn_off}
C {devices/lab_pin.sym} 20 3930 0 1 {name=ld19 lab=dn_prop}
C {devices/lab_pin.sym} 20 3900 0 1 {name=ld20 lab=v_cn}
T {W=18.5u, own well at v_cn: under 0.8 V of drive. Wider draws more charge from v_cn than its leg
replaces, and the dn charge then falls} 80 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3900 0 0 {name=MNDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 620 3870 0 1 {name=ld21 lab=dn_prop}
C {devices/lab_pin.sym} 580 3900 0 0 {name=ld22 lab=dn_off}
C {devices/lab_pin.sym} 620 3930 0 1 {name=ld23 lab=vss}
C {devices/lab_pin.sym} 620 3900 0 1 {name=ld24 lab=vss}
T {W=1u: enough to turn MNSP off} 680 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3900 0 0 {name=MPDD l=0.13u w=18.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.903p ad=3.515p ps=29.87u pd=20.02u
}
C {devices/lab_pin.sym} 1220 3870 0 1 {name=ld25 lab=v_cn}
C {devices/lab_pin.sym} 1180 3900 0 0 {name=ld26 lab=dn_on}
C {devices/lab_pin.sym} 1220 3930 0 1 {name=ld27 lab=dn_dump}
C {devices/lab_pin.sym} 1220 3900 0 1 {name=ld28 lab=v_cn}
T {same as MPDP, for MNSD} 1280 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3900 0 0 {name=MNDD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 1820 3870 0 1 {name=ld29 lab=dn_dump}
C {devices/lab_pin.sym} 1780 3900 0 0 {name=ld30 lab=dn_on}
C {devices/lab_pin.sym} 1820 3930 0 1 {name=ld31 lab=vss}
C {devices/lab_pin.sym} 1820 3900 0 1 {name=ld32 lab=vss}
T {same as MNDP} 1880 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4100 0 0 {name=CW34 model=cparasitic C=1.0f spiceprefix=X}
C {devices/lab_pin.sym} 0 4070 0 1 {name=ldw1 lab=up_on}
C {devices/lab_pin.sym} 0 4130 0 1 {name=ldw2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 4100 0 0 {name=CW35 model=cparasitic C=1.0f spiceprefix=X}
C {devices/lab_pin.sym} 250 4070 0 1 {name=ldw3 lab=up_off}
C {devices/lab_pin.sym} 250 4130 0 1 {name=ldw4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 4100 0 0 {name=CW36 model=cparasitic C=1.0f spiceprefix=X}
C {devices/lab_pin.sym} 500 4070 0 1 {name=ldw5 lab=dn_on}
C {devices/lab_pin.sym} 500 4130 0 1 {name=ldw6 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 4100 0 0 {name=CW37 model=cparasitic C=1.0f spiceprefix=X}
C {devices/lab_pin.sym} 750 4070 0 1 {name=ldw7 lab=dn_off}
C {devices/lab_pin.sym} 750 4130 0 1 {name=ldw8 lab=vss}
