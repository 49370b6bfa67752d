v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tristate phase-frequency detector} -400 -700 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=loop_en}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=up}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=upb}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -400 -420 0 0 {name=p7 lab=dnb}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPref1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ref_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1.2u: equal rise and fall into the flop} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNref1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=ref_b}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {0.5u: same buffer on ref and fb} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPref2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=ref_b}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=ref_clk}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
T {1.2u: drives one flop CLK pin} 1060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNref2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=ref_clk}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=ref_b}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {0.5u: same buffer on ref and fb} 1560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPfb1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u
}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=fb}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 lab=fb_b}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=vdd}
T {1.2u: equal rise and fall into the flop} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MNfb1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l21 lab=fb_b}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22 lab=fb}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l24 lab=vss}
T {0.5u: same buffer on ref and fb} 2560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPfb2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=fb_b}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=fb_clk}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {1.2u: drives one flop CLK pin} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNfb2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 520 170 0 1 {name=l29 lab=fb_clk}
C {devices/lab_pin.sym} 480 200 0 0 {name=l30 lab=fb_b}
C {devices/lab_pin.sym} 520 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l32 lab=vss}
T {0.5u: same buffer on ref and fb} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPsenseup l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l34 lab=qn_up}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l35 lab=sense_up}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l36 lab=vdd}
T {0.84u: sharp edge into the NAND} 1060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MNsenseup l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l37 lab=sense_up}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l38 lab=qn_up}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l40 lab=vss}
T {0.42u: sharp edge into the NAND} 1560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPsensedn l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l42 lab=qn_dn}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l43 lab=sense_dn}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l44 lab=vdd}
T {0.84u: sharp edge into the NAND} 2060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MNsensedn l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l45 lab=sense_dn}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l46 lab=qn_dn}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l48 lab=vss}
T {0.42u: sharp edge into the NAND} 2560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPnand1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=sense_up}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=both_b}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {0.84u: pull-up only ends the reset} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MPnand2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
}
C {devices/lab_pin.sym} 520 370 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 480 400 0 0 {name=l54 lab=sense_dn}
C {devices/lab_pin.sym} 520 430 0 1 {name=l55 lab=both_b}
C {devices/lab_pin.sym} 520 400 0 1 {name=l56 lab=vdd}
T {0.84u: pull-up only ends the reset} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MNnand1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u
}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l57 lab=both_b}
C {devices/lab_pin.sym} 980 400 0 0 {name=l58 lab=sense_up}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l59 lab=nand_x}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l60 lab=vss}
T {1.2u: stacked, sets the detect edge} 1060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNnand2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u
}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l61 lab=nand_x}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l62 lab=sense_dn}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l64 lab=vss}
T {1.2u: stacked, sets the detect edge} 1560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MPdly l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l66 lab=both_b}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l67 lab=both_dly}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l68 lab=vdd}
T {1u: sets the reset width, drives the 4u NOR input} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MNdly l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u
}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l69 lab=both_dly}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l70 lab=both_b}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l72 lab=vss}
T {0.6u: sets the reset width} 2560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPen l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=loop_en}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 lab=en_b}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
T {0.64u: static enable} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MNen l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
}
C {devices/lab_pin.sym} 520 570 0 1 {name=l77 lab=en_b}
C {devices/lab_pin.sym} 480 600 0 0 {name=l78 lab=loop_en}
C {devices/lab_pin.sym} 520 630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 520 600 0 1 {name=l80 lab=vss}
T {0.42u: static enable} 560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPnor1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l82 lab=en_b}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l83 lab=nor_x}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l84 lab=vdd}
T {2u: stacked, releases RESET_B} 1060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPnor2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l85 lab=nor_x}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l86 lab=both_dly}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l87 lab=rst_b}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l88 lab=vdd}
T {2u: stacked, releases RESET_B} 1560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNnor1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l89 lab=rst_b}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l90 lab=both_dly}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l92 lab=vss}
T {2u: fast rst_b fall into 20 fF} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MNnor2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l93 lab=rst_b}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l94 lab=en_b}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l96 lab=vss}
T {2u: holds rst_b low when disabled} 2560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPgup1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=q_up}
C {devices/lab_pin.sym} 20 830 0 1 {name=l99 lab=up_g}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 lab=vdd}
T {2.4u: matches the rst_b pull-up} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MPgup2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u
}
C {devices/lab_pin.sym} 520 770 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 480 800 0 0 {name=l102 lab=rst_b}
C {devices/lab_pin.sym} 520 830 0 1 {name=l103 lab=up_g}
C {devices/lab_pin.sym} 520 800 0 1 {name=l104 lab=vdd}
T {2.4u: fast up fall after rst_b} 560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MNgup1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u
}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l105 lab=up_g}
C {devices/lab_pin.sym} 980 800 0 0 {name=l106 lab=q_up}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l107 lab=up_x}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l108 lab=vss}
T {3u: stacked, settles up_g before reset} 1060 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MNgup2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u
}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l109 lab=up_x}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l110 lab=rst_b}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l112 lab=vss}
T {3u: stacked, settles up_g before reset} 1560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNtgup l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l113 lab=up_pass}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l115 lab=up_g}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l116 lab=vss}
T {0.84u: pass gate delay equals the pre-driver} 2060 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 800 0 0 {name=MPtgup l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.5712p ad=0.5712p ps=4.04u pd=4.04u
}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l117 lab=up_g}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l119 lab=up_pass}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l120 lab=vdd}
T {1.68u: pass gate delay equals the pre-driver} 2560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPup1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u
}
C {devices/lab_pin.sym} 20 970 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 lab=up_pass}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l123 lab=up}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l124 lab=vdd}
T {2.4u: 8 fF pump load} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MNup1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 520 970 0 1 {name=l125 lab=up}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l126 lab=up_pass}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l128 lab=vss}
T {1u: 8 fF pump load} 560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MPup2 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.952p ad=0.952p ps=6.28u pd=6.28u
}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l130 lab=up_g}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l131 lab=up_mid}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l132 lab=vdd}
T {2.8u: centers the up/upb crossing} 1060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNup2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l133 lab=up_mid}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l134 lab=up_g}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l136 lab=vss}
T {0.84u: pre-driver of upb} 1560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MPup3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u
}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l138 lab=up_mid}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l139 lab=upb}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l140 lab=vdd}
T {2.4u: same driver as up} 2060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1000 0 0 {name=MNup3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 2520 970 0 1 {name=l141 lab=upb}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l142 lab=up_mid}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2520 1000 0 1 {name=l144 lab=vss}
T {1u: same driver as up} 2560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPgdn1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 lab=q_dn}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l147 lab=dn_g}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l148 lab=vdd}
T {2.4u: matches the rst_b pull-up} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MPgdn2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u
}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l150 lab=rst_b}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l151 lab=dn_g}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l152 lab=vdd}
T {2.4u: fast dn fall after rst_b} 560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MNgdn1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u
}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l153 lab=dn_g}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l154 lab=q_dn}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l155 lab=dn_x}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l156 lab=vss}
T {3u: stacked, settles dn_g before reset} 1060 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MNgdn2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u
}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l157 lab=dn_x}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l158 lab=rst_b}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l160 lab=vss}
T {3u: stacked, settles dn_g before reset} 1560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNtgdn l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l161 lab=dn_pass}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l163 lab=dn_g}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l164 lab=vss}
T {0.84u: pass gate delay equals the pre-driver} 2060 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1200 0 0 {name=MPtgdn l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.5712p ad=0.5712p ps=4.04u pd=4.04u
}
C {devices/lab_pin.sym} 2520 1170 0 1 {name=l165 lab=dn_g}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2520 1230 0 1 {name=l167 lab=dn_pass}
C {devices/lab_pin.sym} 2520 1200 0 1 {name=l168 lab=vdd}
T {1.68u: pass gate delay equals the pre-driver} 2560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPdn1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u
}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l170 lab=dn_pass}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l171 lab=dn}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l172 lab=vdd}
T {2.4u: 8 fF pump load} 60 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MNdn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 520 1370 0 1 {name=l173 lab=dn}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l174 lab=dn_pass}
C {devices/lab_pin.sym} 520 1430 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 520 1400 0 1 {name=l176 lab=vss}
T {1u: 8 fF pump load} 560 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MPdn2 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.952p ad=0.952p ps=6.28u pd=6.28u
}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l178 lab=dn_g}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l179 lab=dn_mid}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l180 lab=vdd}
T {2.8u: centers the dn/dnb crossing} 1060 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MNdn2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l181 lab=dn_mid}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l182 lab=dn_g}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l184 lab=vss}
T {0.84u: pre-driver of dnb} 1560 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MPdn3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u
}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l186 lab=dn_mid}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l187 lab=dnb}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l188 lab=vdd}
T {2.4u: same driver as dn} 2060 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1400 0 0 {name=MNdn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 2520 1370 0 1 {name=l189 lab=dnb}
C {devices/lab_pin.sym} 2480 1400 0 0 {name=l190 lab=dn_mid}
C {devices/lab_pin.sym} 2520 1430 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2520 1400 0 1 {name=l192 lab=vss}
T {1u: same driver as dn} 2560 1340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 100 1750 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 10 1730 0 0 {name=l193 lab=ref_clk}
C {devices/lab_pin.sym} 10 1750 0 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 10 1770 0 0 {name=l195 lab=rst_b}
C {devices/lab_pin.sym} 190 1730 0 1 {name=l196 lab=q_up}
C {devices/lab_pin.sym} 190 1750 0 1 {name=l197 lab=qn_up}
T {kit flop, D tied high, reset by rst_b} 20 1680 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 1750 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 510 1730 0 0 {name=l198 lab=fb_clk}
C {devices/lab_pin.sym} 510 1750 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 510 1770 0 0 {name=l200 lab=rst_b}
C {devices/lab_pin.sym} 690 1730 0 1 {name=l201 lab=q_dn}
C {devices/lab_pin.sym} 690 1750 0 1 {name=l202 lab=qn_dn}
T {kit flop, D tied high, reset by rst_b} 520 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1950 0 0 {name=Cboth_b model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 0 1920 0 1 {name=l203 lab=both_b}
C {devices/lab_pin.sym} 0 1980 0 1 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 1950 0 0 {name=Cboth_dly model=cparasitic C=1.4f spiceprefix=X}
C {devices/lab_pin.sym} 150 1920 0 1 {name=l205 lab=both_dly}
C {devices/lab_pin.sym} 150 1980 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1950 0 0 {name=Cdn model=cparasitic C=0.9f spiceprefix=X}
C {devices/lab_pin.sym} 300 1920 0 1 {name=l207 lab=dn}
C {devices/lab_pin.sym} 300 1980 0 1 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 1950 0 0 {name=Cdn_g model=cparasitic C=2.3f spiceprefix=X}
C {devices/lab_pin.sym} 450 1920 0 1 {name=l209 lab=dn_g}
C {devices/lab_pin.sym} 450 1980 0 1 {name=l210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1950 0 0 {name=Cdn_mid model=cparasitic C=1.4f spiceprefix=X}
C {devices/lab_pin.sym} 600 1920 0 1 {name=l211 lab=dn_mid}
C {devices/lab_pin.sym} 600 1980 0 1 {name=l212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 1950 0 0 {name=Cdn_pass model=cparasitic C=1.4f spiceprefix=X}
C {devices/lab_pin.sym} 750 1920 0 1 {name=l213 lab=dn_pass}
C {devices/lab_pin.sym} 750 1980 0 1 {name=l214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1950 0 0 {name=Cdn_x model=cparasitic C=0.8f spiceprefix=X}
C {devices/lab_pin.sym} 900 1920 0 1 {name=l215 lab=dn_x}
C {devices/lab_pin.sym} 900 1980 0 1 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 1950 0 0 {name=Cdnb model=cparasitic C=0.9f spiceprefix=X}
C {devices/lab_pin.sym} 1050 1920 0 1 {name=l217 lab=dnb}
C {devices/lab_pin.sym} 1050 1980 0 1 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1950 0 0 {name=Cen_b model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1920 0 1 {name=l219 lab=en_b}
C {devices/lab_pin.sym} 1200 1980 0 1 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 1950 0 0 {name=Cfb model=cparasitic C=1.1f spiceprefix=X}
C {devices/lab_pin.sym} 1350 1920 0 1 {name=l221 lab=fb}
C {devices/lab_pin.sym} 1350 1980 0 1 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2100 0 0 {name=Cfb_b model=cparasitic C=1.4f spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 0 1 {name=l223 lab=fb_b}
C {devices/lab_pin.sym} 0 2130 0 1 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2100 0 0 {name=Cfb_clk model=cparasitic C=1.4f spiceprefix=X}
C {devices/lab_pin.sym} 150 2070 0 1 {name=l225 lab=fb_clk}
C {devices/lab_pin.sym} 150 2130 0 1 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2100 0 0 {name=Cloop_en model=cparasitic C=1.1f spiceprefix=X}
C {devices/lab_pin.sym} 300 2070 0 1 {name=l227 lab=loop_en}
C {devices/lab_pin.sym} 300 2130 0 1 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 2100 0 0 {name=Cnand_x model=cparasitic C=0.8f spiceprefix=X}
C {devices/lab_pin.sym} 450 2070 0 1 {name=l229 lab=nand_x}
C {devices/lab_pin.sym} 450 2130 0 1 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2100 0 0 {name=Cnor_x model=cparasitic C=0.8f spiceprefix=X}
C {devices/lab_pin.sym} 600 2070 0 1 {name=l231 lab=nor_x}
C {devices/lab_pin.sym} 600 2130 0 1 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2100 0 0 {name=Cq_dn model=cparasitic C=1.4f spiceprefix=X}
C {devices/lab_pin.sym} 750 2070 0 1 {name=l233 lab=q_dn}
C {devices/lab_pin.sym} 750 2130 0 1 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2100 0 0 {name=Cq_up model=cparasitic C=1.4f spiceprefix=X}
C {devices/lab_pin.sym} 900 2070 0 1 {name=l235 lab=q_up}
C {devices/lab_pin.sym} 900 2130 0 1 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 2100 0 0 {name=Cqn_dn model=cparasitic C=1.9f spiceprefix=X}
C {devices/lab_pin.sym} 1050 2070 0 1 {name=l237 lab=qn_dn}
C {devices/lab_pin.sym} 1050 2130 0 1 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2100 0 0 {name=Cqn_up model=cparasitic C=1.9f spiceprefix=X}
C {devices/lab_pin.sym} 1200 2070 0 1 {name=l239 lab=qn_up}
C {devices/lab_pin.sym} 1200 2130 0 1 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 2100 0 0 {name=Cref model=cparasitic C=1.1f spiceprefix=X}
C {devices/lab_pin.sym} 1350 2070 0 1 {name=l241 lab=ref}
C {devices/lab_pin.sym} 1350 2130 0 1 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2250 0 0 {name=Cref_b model=cparasitic C=1.4f spiceprefix=X}
C {devices/lab_pin.sym} 0 2220 0 1 {name=l243 lab=ref_b}
C {devices/lab_pin.sym} 0 2280 0 1 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2250 0 0 {name=Cref_clk model=cparasitic C=1.4f spiceprefix=X}
C {devices/lab_pin.sym} 150 2220 0 1 {name=l245 lab=ref_clk}
C {devices/lab_pin.sym} 150 2280 0 1 {name=l246 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2250 0 0 {name=Crst_b model=cparasitic C=4.7f spiceprefix=X}
C {devices/lab_pin.sym} 300 2220 0 1 {name=l247 lab=rst_b}
C {devices/lab_pin.sym} 300 2280 0 1 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 2250 0 0 {name=Csense_dn model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 450 2220 0 1 {name=l249 lab=sense_dn}
C {devices/lab_pin.sym} 450 2280 0 1 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2250 0 0 {name=Csense_up model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 2220 0 1 {name=l251 lab=sense_up}
C {devices/lab_pin.sym} 600 2280 0 1 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2250 0 0 {name=Cup model=cparasitic C=0.9f spiceprefix=X}
C {devices/lab_pin.sym} 750 2220 0 1 {name=l253 lab=up}
C {devices/lab_pin.sym} 750 2280 0 1 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2250 0 0 {name=Cup_g model=cparasitic C=2.3f spiceprefix=X}
C {devices/lab_pin.sym} 900 2220 0 1 {name=l255 lab=up_g}
C {devices/lab_pin.sym} 900 2280 0 1 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 2250 0 0 {name=Cup_mid model=cparasitic C=1.4f spiceprefix=X}
C {devices/lab_pin.sym} 1050 2220 0 1 {name=l257 lab=up_mid}
C {devices/lab_pin.sym} 1050 2280 0 1 {name=l258 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2250 0 0 {name=Cup_pass model=cparasitic C=1.4f spiceprefix=X}
C {devices/lab_pin.sym} 1200 2220 0 1 {name=l259 lab=up_pass}
C {devices/lab_pin.sym} 1200 2280 0 1 {name=l260 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 2250 0 0 {name=Cup_x model=cparasitic C=0.8f spiceprefix=X}
C {devices/lab_pin.sym} 1350 2220 0 1 {name=l261 lab=up_x}
C {devices/lab_pin.sym} 1350 2280 0 1 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=Cupb model=cparasitic C=0.9f spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l263 lab=upb}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l264 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2400 0 0 {name=Cvdd model=cparasitic C=12.1f spiceprefix=X}
C {devices/lab_pin.sym} 150 2370 0 1 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 150 2430 0 1 {name=l266 lab=vss}
