v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -900 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -600 -870 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -600 -840 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -600 -810 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -600 -780 0 0 {name=p5 lab=loop_en}
C {devices/iopin.sym} -600 -750 0 0 {name=p6 lab=i_bias}
C {devices/ipin.sym} -600 -720 0 0 {name=p7 lab=v_mid}
C {devices/opin.sym} -600 -690 0 0 {name=p8 lab=v_int}
C {devices/iopin.sym} -600 -660 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -600 -630 0 0 {name=p10 lab=vss}
T {Bias mirrors} -80 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mbias l=4u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=26.72p ad=24.32p ps=150.7u pd=134.1u
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=i_bias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=i_bias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {W=128u L=4u: Vdsat about 0.1 V at 18 uA (icp 15, ss), long for output resistance} -80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=Mup l=4u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=26.72p ad=24.32p ps=150.7u pd=134.1u
}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=i_bias}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=up_source}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {UP source, 1:1. W=128u: stays saturated at v_int 0.9 V (ss)} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Mref l=4u w=124.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=26.05p ad=23.71p ps=147.1u pd=130.9u
}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=i_bias}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=ref_drain}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {Mup less 2.5%, into the NMOS diode: cancels the DN copy's gain at mid-range} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 0 0 0 {name=Mref_stack l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {devices/lab_pin.sym} 3800 -30 0 1 {name=lrs1 lab=ref_drain}
C {devices/lab_pin.sym} 3760 0 0 0 {name=lrs2 lab=ref_drain}
C {devices/lab_pin.sym} 3800 30 0 1 {name=lrs3 lab=bias_n}
C {devices/lab_pin.sym} 3800 0 0 1 {name=lrs4 lab=vss}
T {NMOS diode on the NMOS diode: lifts Mref's drain toward Mup's. W=4u keeps Mref
saturated at ss, 1.14 V and -40 C} 3700 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=Mtail_p l=4u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=26.72p ad=24.32p ps=150.7u pd=134.1u
}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=i_bias}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=ota_p_tail}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {1:1 copy, tail of the PMOS-input follower} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=Mdiode_lo l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u
}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=bias_n_mid}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=bias_n}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {NMOS diode, lower half, W=32u: DN stays saturated at v_int 0.3 V with 25 uA (icp 15, 125 C). Matches Mdn_lo} 1600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Mdiode_hi l=2u w=256u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=51.04p ad=48.64p ps=284.8u pd=268.2u
}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=bias_n}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=bias_n}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=bias_n_mid}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
T {upper half, 16x the W/L: self-cascode} 2020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=Mdn_lo l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u
}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l25 lab=dn_mid}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l26 lab=bias_n}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l28 lab=vss}
T {DN sink, 1:1. A plain NMOS copy drifts 11% over 0.3-0.9 V} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=Mdn_hi l=2u w=256u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=51.04p ad=48.64p ps=284.8u pd=268.2u
}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l29 lab=dn_sink}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l30 lab=bias_n}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l31 lab=dn_mid}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l32 lab=vss}
T {self-cascode top, L=2u, 16x the W/L of Mdn_lo}  2860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 0 0 0 {name=Mtail_n l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u
}
C {devices/lab_pin.sym} 3380 -30 0 1 {name=l33 lab=ota_n_tail}
C {devices/lab_pin.sym} 3340 0 0 0 {name=l34 lab=bias_n}
C {devices/lab_pin.sym} 3380 30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l36 lab=vss}
T {single 32u/4u, as Mdiode_lo: needs less Vds than a self-cascode} 3280 50 0 0 0.2 0.2 {}
T {Steering switches} -80 190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mup_int l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l37 lab=up_source}
C {devices/lab_pin.sym} -20 300 0 0 {name=l38 lab=up_to_int_b}
C {devices/lab_pin.sym} 20 330 0 1 {name=l39 lab=v_int}
C {devices/lab_pin.sym} 20 300 0 1 {name=l40 lab=vdd}
T {W=2u: under 0.1 V drop at 25 uA, keeps UP saturated at v_int 0.9 V} -80 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=Mup_dump l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {devices/lab_pin.sym} 440 270 0 1 {name=l41 lab=up_source}
C {devices/lab_pin.sym} 400 300 0 0 {name=l42 lab=up_to_dump_b}
C {devices/lab_pin.sym} 440 330 0 1 {name=l43 lab=dump}
C {devices/lab_pin.sym} 440 300 0 1 {name=l44 lab=vdd}
T {matches Mup_int} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=Mdn_int l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 860 270 0 1 {name=l45 lab=v_int}
C {devices/lab_pin.sym} 820 300 0 0 {name=l46 lab=dn_from_int}
C {devices/lab_pin.sym} 860 330 0 1 {name=l47 lab=dn_sink}
C {devices/lab_pin.sym} 860 300 0 1 {name=l48 lab=vss}
T {W=1u: 70 mV drop at 9 uA, small channel charge} 760 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=Mdn_dump l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l49 lab=dump}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l50 lab=dn_from_dump}
C {devices/lab_pin.sym} 1280 330 0 1 {name=l51 lab=dn_sink}
C {devices/lab_pin.sym} 1280 300 0 1 {name=l52 lab=vss}
T {matches Mdn_int} 1180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 300 0 0 {name=Men_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l54 lab=loop_en}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l55 lab=loop_en_b}
C {devices/lab_pin.sym} 1700 300 0 1 {name=l56 lab=vdd}
T {static enable, minimum size} 1600 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=Men_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l57 lab=loop_en_b}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l58 lab=loop_en}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l60 lab=vss}
T {static enable, minimum size} 2020 350 0 0 0.2 0.2 {}
T {Switch drive, up pair} -80 490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mup_nand_pa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=up}
C {devices/lab_pin.sym} 20 630 0 1 {name=l63 lab=up_to_int_b}
C {devices/lab_pin.sym} 20 600 0 1 {name=l64 lab=vdd}
T {1.2u of gate on up} -80 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=Mup_nand_pb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 440 570 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 400 600 0 0 {name=l66 lab=loop_en}
C {devices/lab_pin.sym} 440 630 0 1 {name=l67 lab=up_to_int_b}
C {devices/lab_pin.sym} 440 600 0 1 {name=l68 lab=vdd}
T {nand2 pull-up} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=Mup_nand_na l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u
}
C {devices/lab_pin.sym} 860 570 0 1 {name=l69 lab=up_to_int_b}
C {devices/lab_pin.sym} 820 600 0 0 {name=l70 lab=up}
C {devices/lab_pin.sym} 860 630 0 1 {name=l71 lab=up_stack}
C {devices/lab_pin.sym} 860 600 0 1 {name=l72 lab=vss}
T {W=0.7u: early turn-on, lock charge near zero} 760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=Mup_nand_nb l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u
}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l73 lab=up_stack}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l74 lab=loop_en}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l76 lab=vss}
T {stacked with Mup_nand_na} 1180 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=Mupb_nor_pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l78 lab=loop_en_b}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l79 lab=upb_stack}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l80 lab=vdd}
T {nor2 pull-up stack} 1600 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=Mupb_nor_pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l81 lab=upb_stack}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l82 lab=upb}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l83 lab=up_to_dump_b}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l84 lab=vdd}
T {1.3u of gate on upb} 2020 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 600 0 0 {name=Mupb_nor_na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {devices/lab_pin.sym} 2540 570 0 1 {name=l85 lab=up_to_dump_b}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l86 lab=upb}
C {devices/lab_pin.sym} 2540 630 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2540 600 0 1 {name=l88 lab=vss}
T {nor2 pull-down} 2440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 600 0 0 {name=Mupb_nor_nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {devices/lab_pin.sym} 2960 570 0 1 {name=l89 lab=up_to_dump_b}
C {devices/lab_pin.sym} 2920 600 0 0 {name=l90 lab=loop_en_b}
C {devices/lab_pin.sym} 2960 630 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2960 600 0 1 {name=l92 lab=vss}
T {keeps the dump switch on while disabled} 2860 650 0 0 0.2 0.2 {}
T {Switch drive, dn pair} -80 790 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mdnb_nor_pb l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u
}
C {devices/lab_pin.sym} 20 870 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l94 lab=loop_en_b}
C {devices/lab_pin.sym} 20 930 0 1 {name=l95 lab=dnb_stack}
C {devices/lab_pin.sym} 20 900 0 1 {name=l96 lab=vdd}
T {W=3u, static on loop_en_b: stiff dnb_stack, so dn_from_int rises fast. No extra load on dnb} -80 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 900 0 0 {name=Mdnb_nor_pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 440 870 0 1 {name=l97 lab=dnb_stack}
C {devices/lab_pin.sym} 400 900 0 0 {name=l98 lab=dnb}
C {devices/lab_pin.sym} 440 930 0 1 {name=l99 lab=dn_from_int}
C {devices/lab_pin.sym} 440 900 0 1 {name=l100 lab=vdd}
T {1.3u of gate on dnb} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 900 0 0 {name=Mdnb_nor_na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {devices/lab_pin.sym} 860 870 0 1 {name=l101 lab=dn_from_int}
C {devices/lab_pin.sym} 820 900 0 0 {name=l102 lab=dnb}
C {devices/lab_pin.sym} 860 930 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 860 900 0 1 {name=l104 lab=vss}
T {nor2 pull-down} 760 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 900 0 0 {name=Mdnb_nor_nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {devices/lab_pin.sym} 1280 870 0 1 {name=l105 lab=dn_from_int}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l106 lab=loop_en_b}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1280 900 0 1 {name=l108 lab=vss}
T {keeps the v_int switch off while disabled} 1180 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 900 0 0 {name=Mdn_nand_pa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 1700 870 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1660 900 0 0 {name=l110 lab=dn}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l111 lab=dn_from_dump}
C {devices/lab_pin.sym} 1700 900 0 1 {name=l112 lab=vdd}
T {1.0u of gate on dn} 1600 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=Mdn_nand_pb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l114 lab=loop_en}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l115 lab=dn_from_dump}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l116 lab=vdd}
T {nand2 pull-up} 2020 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 900 0 0 {name=Mdn_nand_na l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 2540 870 0 1 {name=l117 lab=dn_from_dump}
C {devices/lab_pin.sym} 2500 900 0 0 {name=l118 lab=dn}
C {devices/lab_pin.sym} 2540 930 0 1 {name=l119 lab=dn_stack}
C {devices/lab_pin.sym} 2540 900 0 1 {name=l120 lab=vss}
T {nand2 pull-down stack} 2440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 900 0 0 {name=Mdn_nand_nb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 2960 870 0 1 {name=l121 lab=dn_stack}
C {devices/lab_pin.sym} 2920 900 0 0 {name=l122 lab=loop_en}
C {devices/lab_pin.sym} 2960 930 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2960 900 0 1 {name=l124 lab=vss}
T {stacked with Mdn_nand_na} 2860 950 0 0 0.2 0.2 {}
T {Dump follower, two input pairs in parallel} -80 1090 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mpin_int l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l125 lab=ota_p_tail}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l126 lab=v_int}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l127 lab=ota_p_mirror}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l128 lab=ota_p_tail}
T {PMOS pair works below 0.6 V. Bulk on tail for headroom} -80 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 0 {name=Mpin_dump l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l129 lab=ota_p_tail}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l130 lab=dump}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l131 lab=dump}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l132 lab=ota_p_tail}
T {matches Mpin_int} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=Mpload_diode l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l133 lab=ota_p_mirror}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l134 lab=ota_p_mirror}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l136 lab=vss}
T {L=1u: mirror load} 760 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=Mpload_out l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l137 lab=dump}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l138 lab=ota_p_mirror}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l140 lab=vss}
T {matches Mpload_diode} 1180 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=Mnin_int l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l141 lab=ota_n_mirror}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l142 lab=v_int}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l143 lab=ota_n_tail}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l144 lab=vss}
T {NMOS pair works above 0.5 V. W=4u: weak inversion} 1600 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=Mnin_dump l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l145 lab=dump}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l146 lab=dump}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l147 lab=ota_n_tail}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l148 lab=vss}
T {matches Mnin_int} 2020 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1200 0 0 {name=Mnload_diode l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u
}
C {devices/lab_pin.sym} 2540 1170 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l150 lab=ota_n_mirror}
C {devices/lab_pin.sym} 2540 1230 0 1 {name=l151 lab=ota_n_mirror}
C {devices/lab_pin.sym} 2540 1200 0 1 {name=l152 lab=vdd}
T {W=6u: mirror saturated at dump 0.9 V} 2440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1200 0 0 {name=Mnload_out l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u
}
C {devices/lab_pin.sym} 2960 1170 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2920 1200 0 0 {name=l154 lab=ota_n_mirror}
C {devices/lab_pin.sym} 2960 1230 0 1 {name=l155 lab=dump}
C {devices/lab_pin.sym} 2960 1200 0 1 {name=l156 lab=vdd}
T {matches Mnload_diode} 2860 1250 0 0 0.2 0.2 {}
T {Hold to v_mid} -80 1390 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mhold_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l157 lab=v_int}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l158 lab=loop_en_b}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l159 lab=v_mid}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l160 lab=vss}
T {transmission gate, on while loop_en is low} -80 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1500 0 0 {name=Mhold_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l161 lab=v_mid}
C {devices/lab_pin.sym} 400 1500 0 0 {name=l162 lab=loop_en}
C {devices/lab_pin.sym} 440 1530 0 1 {name=l163 lab=v_int}
C {devices/lab_pin.sym} 440 1500 0 1 {name=l164 lab=vdd}
T {transmission gate, on while loop_en is low} 340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1900 0 0 {name=Cint1 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1870 0 1 {name=l165 lab=v_int}
C {devices/lab_pin.sym} 0 1930 0 1 {name=l166 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 1900 0 0 {name=Cint2 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 1870 0 1 {name=l167 lab=v_int}
C {devices/lab_pin.sym} 120 1930 0 1 {name=l168 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1900 0 0 {name=Cint3 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 1870 0 1 {name=l169 lab=v_int}
C {devices/lab_pin.sym} 240 1930 0 1 {name=l170 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1900 0 0 {name=Cint4 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 1870 0 1 {name=l171 lab=v_int}
C {devices/lab_pin.sym} 360 1930 0 1 {name=l172 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1900 0 0 {name=Cint5 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 1870 0 1 {name=l173 lab=v_int}
C {devices/lab_pin.sym} 480 1930 0 1 {name=l174 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1900 0 0 {name=Cint6 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1870 0 1 {name=l175 lab=v_int}
C {devices/lab_pin.sym} 600 1930 0 1 {name=l176 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1900 0 0 {name=Cint7 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1870 0 1 {name=l177 lab=v_int}
C {devices/lab_pin.sym} 720 1930 0 1 {name=l178 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 1900 0 0 {name=Cint8 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1870 0 1 {name=l179 lab=v_int}
C {devices/lab_pin.sym} 840 1930 0 1 {name=l180 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1900 0 0 {name=Cint9 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1870 0 1 {name=l181 lab=v_int}
C {devices/lab_pin.sym} 960 1930 0 1 {name=l182 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1900 0 0 {name=Cint10 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1870 0 1 {name=l183 lab=v_int}
C {devices/lab_pin.sym} 1080 1930 0 1 {name=l184 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1900 0 0 {name=Cint11 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1870 0 1 {name=l185 lab=v_int}
C {devices/lab_pin.sym} 1200 1930 0 1 {name=l186 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 1900 0 0 {name=Cint12 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1870 0 1 {name=l187 lab=v_int}
C {devices/lab_pin.sym} 1320 1930 0 1 {name=l188 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1900 0 0 {name=Cint13 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1870 0 1 {name=l189 lab=v_int}
C {devices/lab_pin.sym} 1440 1930 0 1 {name=l190 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 1900 0 0 {name=Cint14 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1870 0 1 {name=l191 lab=v_int}
C {devices/lab_pin.sym} 1560 1930 0 1 {name=l192 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 1900 0 0 {name=Cint15 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1870 0 1 {name=l193 lab=v_int}
C {devices/lab_pin.sym} 1680 1930 0 1 {name=l194 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1900 0 0 {name=Cint16 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1870 0 1 {name=l195 lab=v_int}
C {devices/lab_pin.sym} 1800 1930 0 1 {name=l196 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=Cint17 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 0 1 {name=lci17a lab=v_int}
C {devices/lab_pin.sym} 0 2130 0 1 {name=lci17b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 2100 0 0 {name=Cint18 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 2070 0 1 {name=lci18a lab=v_int}
C {devices/lab_pin.sym} 120 2130 0 1 {name=lci18b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 2100 0 0 {name=Cint19 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 2070 0 1 {name=lci19a lab=v_int}
C {devices/lab_pin.sym} 240 2130 0 1 {name=lci19b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2100 0 0 {name=Cint20 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 2070 0 1 {name=lci20a lab=v_int}
C {devices/lab_pin.sym} 360 2130 0 1 {name=lci20b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2300 0 0 {name=Cint21 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2270 0 1 {name=lci21a lab=v_int}
C {devices/lab_pin.sym} 0 2330 0 1 {name=lci21b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 2300 0 0 {name=Cint22 model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 2270 0 1 {name=lci22a lab=v_int}
C {devices/lab_pin.sym} 120 2330 0 1 {name=lci22b lab=vss}
T {C_i: 22 units of 1.25 pF, 27.5 pF in all. K_I T stays near (K_p T)^2 at ff, N = 10, where the
proportional pump's pulse-mode current is lowest, so the loop without injection keeps 45 deg;
more C_i moves the model away from the transistors at ss} -80 1790 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1920 1900 0 0 {name=Cdump model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1870 0 1 {name=l197 lab=dump}
C {devices/lab_pin.sym} 1920 1930 0 1 {name=l198 lab=vss}
T {0.49 pF: holds dump within 30 mV through a 1 ns pulse, follower compensation} 1880 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2100 0 0 {name=Cup_source model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2070 0 1 {name=lcus1 lab=up_source}
C {devices/lab_pin.sym} 600 2130 0 1 {name=lcus2 lab=vdd}
T {0.49 pF: steadies up_source while the switches change over. Its recovery would otherwise
reach v_int in proportion to the pulse width, which raised the pulse-mode slopes} 560 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2100 0 0 {name=Cdn_sink model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2070 0 1 {name=lcds1 lab=dn_sink}
C {devices/lab_pin.sym} 1200 2130 0 1 {name=lcds2 lab=vss}
T {0.49 pF: the same for dn_sink} 1160 2150 0 0 0.2 0.2 {}
T {Wire load estimates} -80 2390 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 2500 0 0 {name=Cw1 model=cparasitic C=6.1f spiceprefix=X}
C {devices/lab_pin.sym} 0 2470 0 1 {name=l199 lab=bias_n}
C {devices/lab_pin.sym} 0 2530 0 1 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 2500 0 0 {name=Cw2 model=cparasitic C=1.6f spiceprefix=X}
C {devices/lab_pin.sym} 160 2470 0 1 {name=l201 lab=bias_n_mid}
C {devices/lab_pin.sym} 160 2530 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 2500 0 0 {name=Cw3 model=cparasitic C=1.6f spiceprefix=X}
C {devices/lab_pin.sym} 320 2470 0 1 {name=l203 lab=dn}
C {devices/lab_pin.sym} 320 2530 0 1 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 2500 0 0 {name=Cw4 model=cparasitic C=2.2f spiceprefix=X}
C {devices/lab_pin.sym} 480 2470 0 1 {name=l205 lab=dn_from_dump}
C {devices/lab_pin.sym} 480 2530 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 2500 0 0 {name=Cw5 model=cparasitic C=2.2f spiceprefix=X}
C {devices/lab_pin.sym} 640 2470 0 1 {name=l207 lab=dn_from_int}
C {devices/lab_pin.sym} 640 2530 0 1 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2500 0 0 {name=Cw6 model=cparasitic C=1.6f spiceprefix=X}
C {devices/lab_pin.sym} 800 2470 0 1 {name=l209 lab=dn_mid}
C {devices/lab_pin.sym} 800 2530 0 1 {name=l210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2500 0 0 {name=Cw7 model=cparasitic C=1.9f spiceprefix=X}
C {devices/lab_pin.sym} 960 2470 0 1 {name=l211 lab=dn_sink}
C {devices/lab_pin.sym} 960 2530 0 1 {name=l212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 2500 0 0 {name=Cw8 model=cparasitic C=1.6f spiceprefix=X}
C {devices/lab_pin.sym} 1120 2470 0 1 {name=l213 lab=dn_stack}
C {devices/lab_pin.sym} 1120 2530 0 1 {name=l214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 2500 0 0 {name=Cw9 model=cparasitic C=1.6f spiceprefix=X}
C {devices/lab_pin.sym} 1280 2470 0 1 {name=l215 lab=dnb}
C {devices/lab_pin.sym} 1280 2530 0 1 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 2500 0 0 {name=Cw10 model=cparasitic C=1.6f spiceprefix=X}
C {devices/lab_pin.sym} 1440 2470 0 1 {name=l217 lab=dnb_stack}
C {devices/lab_pin.sym} 1440 2530 0 1 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2500 0 0 {name=Cw11 model=cparasitic C=5.7f spiceprefix=X}
C {devices/lab_pin.sym} 1600 2470 0 1 {name=l219 lab=dump}
C {devices/lab_pin.sym} 1600 2530 0 1 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 2500 0 0 {name=Cw12 model=cparasitic C=5.5f spiceprefix=X}
C {devices/lab_pin.sym} 1760 2470 0 1 {name=l221 lab=i_bias}
C {devices/lab_pin.sym} 1760 2530 0 1 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2660 0 0 {name=Cw13 model=cparasitic C=6.1f spiceprefix=X}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l223 lab=loop_en}
C {devices/lab_pin.sym} 0 2690 0 1 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 2660 0 0 {name=Cw14 model=cparasitic C=6.1f spiceprefix=X}
C {devices/lab_pin.sym} 160 2630 0 1 {name=l225 lab=loop_en_b}
C {devices/lab_pin.sym} 160 2690 0 1 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 2660 0 0 {name=Cw15 model=cparasitic C=2.2f spiceprefix=X}
C {devices/lab_pin.sym} 320 2630 0 1 {name=l227 lab=ota_n_mirror}
C {devices/lab_pin.sym} 320 2690 0 1 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 2660 0 0 {name=Cw16 model=cparasitic C=1.9f spiceprefix=X}
C {devices/lab_pin.sym} 480 2630 0 1 {name=l229 lab=ota_n_tail}
C {devices/lab_pin.sym} 480 2690 0 1 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 2660 0 0 {name=Cw17 model=cparasitic C=2.2f spiceprefix=X}
C {devices/lab_pin.sym} 640 2630 0 1 {name=l231 lab=ota_p_mirror}
C {devices/lab_pin.sym} 640 2690 0 1 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2660 0 0 {name=Cw18 model=cparasitic C=2.5f spiceprefix=X}
C {devices/lab_pin.sym} 800 2630 0 1 {name=l233 lab=ota_p_tail}
C {devices/lab_pin.sym} 800 2690 0 1 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2660 0 0 {name=Cw19 model=cparasitic C=1.6f spiceprefix=X}
C {devices/lab_pin.sym} 960 2630 0 1 {name=l235 lab=up}
C {devices/lab_pin.sym} 960 2690 0 1 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 2660 0 0 {name=Cw20 model=cparasitic C=1.9f spiceprefix=X}
C {devices/lab_pin.sym} 1120 2630 0 1 {name=l237 lab=up_source}
C {devices/lab_pin.sym} 1120 2690 0 1 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 2660 0 0 {name=Cw21 model=cparasitic C=1.6f spiceprefix=X}
C {devices/lab_pin.sym} 1280 2630 0 1 {name=l239 lab=up_stack}
C {devices/lab_pin.sym} 1280 2690 0 1 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 2660 0 0 {name=Cw22 model=cparasitic C=2.2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 2630 0 1 {name=l241 lab=up_to_dump_b}
C {devices/lab_pin.sym} 1440 2690 0 1 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2660 0 0 {name=Cw23 model=cparasitic C=2.2f spiceprefix=X}
C {devices/lab_pin.sym} 1600 2630 0 1 {name=l243 lab=up_to_int_b}
C {devices/lab_pin.sym} 1600 2690 0 1 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 2660 0 0 {name=Cw24 model=cparasitic C=1.6f spiceprefix=X}
C {devices/lab_pin.sym} 1760 2630 0 1 {name=l245 lab=upb}
C {devices/lab_pin.sym} 1760 2690 0 1 {name=l246 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2820 0 0 {name=Cw25 model=cparasitic C=1.6f spiceprefix=X}
C {devices/lab_pin.sym} 0 2790 0 1 {name=l247 lab=upb_stack}
C {devices/lab_pin.sym} 0 2850 0 1 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 2820 0 0 {name=Cw26 model=cparasitic C=21.6f spiceprefix=X}
C {devices/lab_pin.sym} 160 2790 0 1 {name=l249 lab=v_int}
C {devices/lab_pin.sym} 160 2850 0 1 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 2820 0 0 {name=Cw27 model=cparasitic C=1.6f spiceprefix=X}
C {devices/lab_pin.sym} 320 2790 0 1 {name=l251 lab=v_mid}
C {devices/lab_pin.sym} 320 2850 0 1 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 2820 0 0 {name=Cw28 model=cparasitic C=29.3f spiceprefix=X}
C {devices/lab_pin.sym} 480 2790 0 1 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 480 2850 0 1 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 2820 0 0 {name=Cw29 model=cparasitic C=1.6f spiceprefix=X}
C {devices/lab_pin.sym} 640 2790 0 1 {name=lcw29a lab=ref_drain}
C {devices/lab_pin.sym} 640 2850 0 1 {name=lcw29b lab=vss}
