v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=v_int}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=v_prop}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=i_min}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=band3}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=band2}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=band1}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=band0}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=pulse}
C {devices/opin.sym} -400 -360 0 0 {name=p9 lab=x0}
C {devices/opin.sym} -400 -330 0 0 {name=p10 lab=x1}
C {devices/opin.sym} -400 -300 0 0 {name=p11 lab=x2}
C {devices/opin.sym} -400 -285 0 0 {name=p14 lab=n_starve}
C {devices/opin.sym} -400 -278 0 0 {name=p15 lab=pg}
C {devices/ipin.sym} -400 -210 0 0 {name=p16 lab=pd}
C {devices/iopin.sym} -400 -270 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p13 lab=vss}
T {Current-starved three-stage ring} -400 -800 0 0 0.5 0.5 {}
T {Replica V-to-I} -60 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPMIN l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=i_min}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=i_min}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {L=0.5u: 20 uA at about 0.6 V Vsg} -60 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -600 0 0 {name=MPMINM l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {devices/lab_pin.sym} 440 -630 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 400 -600 0 0 {name=l6 lab=i_min}
C {devices/lab_pin.sym} 440 -570 0 1 {name=l7 lab=min_n}
C {devices/lab_pin.sym} 440 -600 0 1 {name=l8 lab=vdd}
T {1:1 copy of i_min} 360 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -600 0 0 {name=MNMIND l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 860 -630 0 1 {name=l9 lab=min_n}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l10 lab=min_n}
C {devices/lab_pin.sym} 860 -570 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 -600 0 1 {name=l12 lab=vss}
T {turns the floor into a sink} 780 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -600 0 0 {name=MNMIN l=0.5u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.1p ad=1.14p ps=8.2u pd=8.3u
}
C {devices/lab_pin.sym} 1280 -630 0 1 {name=l13 lab=pg}
C {devices/lab_pin.sym} 1240 -600 0 0 {name=l14 lab=min_f}
C {devices/lab_pin.sym} 1280 -570 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1280 -600 0 1 {name=l16 lab=vss}
T {W=5u: 5 x MNMIND, a quarter of the old floor, so the V-to-I sets the bottom of every band.
It holds the current at lock that RINT's extra 0.13 sq takes away.} 1200 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1280 -860 0 0 {name=RMINF w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 1280 -890 0 1 {name=l906 lab=min_n}
C {devices/lab_pin.sym} 1280 -830 0 1 {name=l907 lab=min_f}
C {sg13g2_pr/cap_cmim.sym} 1440 -860 0 0 {name=CMINF0 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -890 0 1 {name=l908 lab=min_f}
C {devices/lab_pin.sym} 1440 -830 0 1 {name=l909 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 -860 0 0 {name=CMINF1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -890 0 1 {name=l910 lab=min_f}
C {devices/lab_pin.sym} 1560 -830 0 1 {name=l911 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 -860 0 0 {name=CMINF2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -890 0 1 {name=l912 lab=min_f}
C {devices/lab_pin.sym} 1680 -830 0 1 {name=l913 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 -860 0 0 {name=CMINF3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -890 0 1 {name=l914 lab=min_f}
C {devices/lab_pin.sym} 1800 -830 0 1 {name=l915 lab=vss}
T {floor filter, 0.25 MOhm and 5.4 pF, pole near 120 kHz: keeps the bias core's noise off pg.
The floor is a fixed current outside the tuning path. Time constant about 1.3 us at power-up.} 1200 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -600 0 0 {name=MNINT l=0.5u w=30u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.0p ad=5.7p ps=43.9u pd=41.4u
}
C {devices/lab_pin.sym} 1700 -630 0 1 {name=l17 lab=pg}
C {devices/lab_pin.sym} 1660 -600 0 0 {name=l18 lab=v_int}
C {devices/lab_pin.sym} 1700 -570 0 1 {name=l19 lab=s_int}
C {devices/lab_pin.sym} 1700 -600 0 1 {name=l20 lab=vss}
T {W/L=30u/0.5u: sets K_int, 30 x the unit V-to-I, so the top of band 0 at ss, 1.14 V, -40 C keeps its current without the floor} 1620 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -440 0 0 {name=RINT w=12.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 -470 0 1 {name=l21 lab=s_int}
C {devices/lab_pin.sym} 1700 -410 0 1 {name=l22 lab=foot_int}
T {0.8 sq: linearizes K_int, and holds it a tenth below 2/3 sq for the integral path's phase margin at ff} 1640 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=MNPROP l=0.5u w=7u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.49p ad=1.33p ps=14.0u pd=12.3u
}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=l23 lab=pg}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l24 lab=v_prop}
C {devices/lab_pin.sym} 2120 -570 0 1 {name=l25 lab=s_prop}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=l26 lab=vss}
T {W/L=7u/0.5u: K_prop about 0.3 K_int, so K_p*T stays near 0.1 without the floor's current} 2040 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 -440 0 0 {name=RPROP w=10e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l27 lab=s_prop}
C {devices/lab_pin.sym} 2120 -410 0 1 {name=l28 lab=foot_prop}
T {4 sq, unit/14: linearizes K_prop} 2060 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -600 0 0 {name=MPD l=0.78u w=120u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=23.2p ad=22.8p ps=147u pd=143u
}
C {devices/lab_pin.sym} 2540 -630 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2500 -600 0 0 {name=l30 lab=pg}
C {devices/lab_pin.sym} 2540 -570 0 1 {name=l31 lab=pg}
C {devices/lab_pin.sym} 2540 -600 0 1 {name=l32 lab=vdd}
T {W/L=120u/0.78u, 2 x MPS: sums the control current. Its noise reaches all three
stages at once, so it has three times the heads' old length and nine times their area.} 2460 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -600 0 0 {name=MPN l=0.78u w=360u ng=180 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=68.2p ad=68.4p ps=432u pd=428u
}
C {devices/lab_pin.sym} 2960 -630 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2920 -600 0 0 {name=l34 lab=pg}
C {devices/lab_pin.sym} 2960 -570 0 1 {name=l35 lab=n_starve}
C {devices/lab_pin.sym} 2960 -600 0 1 {name=l36 lab=vdd}
T {3 x MPD: the n_starve branch carries three times pg's current, which takes MND's noise down by 3} 2880 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -600 0 0 {name=MND l=0.26u w=60u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.6p ad=11.4p ps=85.1u pd=82.8u
}
C {devices/lab_pin.sym} 3380 -630 0 1 {name=l37 lab=n_starve}
C {devices/lab_pin.sym} 3340 -600 0 0 {name=l38 lab=n_starve}
C {devices/lab_pin.sym} 3380 -570 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 3380 -600 0 1 {name=l40 lab=vss}
T {W=60u, 6 x MNS at 3 x pg's current, same finger as MNS so n_starve keeps its level.
L stays 0.26u because the limiter and the injector's width stage copy n_starve at 0.26u.} 3300 -550 0 0 0.2 0.2 {}
T {Starved inverters} -60 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPS1 l=0.78u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.7p ad=11.4p ps=75.7u pd=71.4u
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l42 lab=pg}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l43 lab=sp1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l44 lab=vdd}
T {MPD/2, L=0.78u to match MPD and for flicker} -60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=MPI1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u
}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l45 lab=sp1}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l46 lab=x0}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l47 lab=x1}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l48 lab=vdd}
T {W=6u: stronger than MPS so the current sets the delay} 360 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -200 0 0 {name=MNI1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u
}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l49 lab=x1}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l50 lab=x0}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l51 lab=sn1}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l52 lab=vss}
T {W=3u: stronger than MNS so the current sets the delay} 780 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -200 0 0 {name=MNS1 l=0.26u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.2p ad=1.9p ps=16.4u pd=13.8u
}
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l53 lab=sn1}
C {devices/lab_pin.sym} 1240 -200 0 0 {name=l54 lab=n_starve}
C {devices/lab_pin.sym} 1280 -170 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l56 lab=vss}
T {MND/2, L=0.26u for flicker} 1200 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -200 0 0 {name=MPS2 l=0.78u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.7p ad=11.4p ps=75.7u pd=71.4u
}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1660 -200 0 0 {name=l58 lab=pg}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l59 lab=sp2}
C {devices/lab_pin.sym} 1700 -200 0 1 {name=l60 lab=vdd}
T {MPD/2, L=0.78u to match MPD and for flicker} 1620 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MPI2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u
}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l61 lab=sp2}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l62 lab=x1}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l63 lab=x2}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l64 lab=vdd}
T {W=6u: stronger than MPS so the current sets the delay} 2040 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -200 0 0 {name=MNI2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u
}
C {devices/lab_pin.sym} 2540 -230 0 1 {name=l65 lab=x2}
C {devices/lab_pin.sym} 2500 -200 0 0 {name=l66 lab=x1}
C {devices/lab_pin.sym} 2540 -170 0 1 {name=l67 lab=sn2}
C {devices/lab_pin.sym} 2540 -200 0 1 {name=l68 lab=vss}
T {W=3u: stronger than MNS so the current sets the delay} 2460 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -200 0 0 {name=MNS2 l=0.26u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.2p ad=1.9p ps=16.4u pd=13.8u
}
C {devices/lab_pin.sym} 2960 -230 0 1 {name=l69 lab=sn2}
C {devices/lab_pin.sym} 2920 -200 0 0 {name=l70 lab=n_starve}
C {devices/lab_pin.sym} 2960 -170 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2960 -200 0 1 {name=l72 lab=vss}
T {MND/2, L=0.26u for flicker} 2880 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -200 0 0 {name=MPS3 l=0.78u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.7p ad=11.4p ps=75.7u pd=71.4u
}
C {devices/lab_pin.sym} 3380 -230 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 3340 -200 0 0 {name=l74 lab=pg}
C {devices/lab_pin.sym} 3380 -170 0 1 {name=l75 lab=sp3}
C {devices/lab_pin.sym} 3380 -200 0 1 {name=l76 lab=vdd}
T {MPD/2, L=0.78u to match MPD and for flicker} 3300 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 -200 0 0 {name=MPI3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u
}
C {devices/lab_pin.sym} 3800 -230 0 1 {name=l77 lab=sp3}
C {devices/lab_pin.sym} 3760 -200 0 0 {name=l78 lab=x2}
C {devices/lab_pin.sym} 3800 -170 0 1 {name=l79 lab=x0}
C {devices/lab_pin.sym} 3800 -200 0 1 {name=l80 lab=vdd}
T {W=6u: stronger than MPS so the current sets the delay} 3720 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -200 0 0 {name=MNI3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u
}
C {devices/lab_pin.sym} 4220 -230 0 1 {name=l81 lab=x0}
C {devices/lab_pin.sym} 4180 -200 0 0 {name=l82 lab=x2}
C {devices/lab_pin.sym} 4220 -170 0 1 {name=l83 lab=sn3}
C {devices/lab_pin.sym} 4220 -200 0 1 {name=l84 lab=vss}
T {W=3u: stronger than MNS so the current sets the delay} 4140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 -200 0 0 {name=MNS3 l=0.26u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.2p ad=1.9p ps=16.4u pd=13.8u
}
C {devices/lab_pin.sym} 4640 -230 0 1 {name=l85 lab=sn3}
C {devices/lab_pin.sym} 4600 -200 0 0 {name=l86 lab=n_starve}
C {devices/lab_pin.sym} 4640 -170 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 4640 -200 0 1 {name=l88 lab=vss}
T {MND/2, L=0.26u for flicker} 4560 -150 0 0 0.2 0.2 {}
T {Band capacitors, code 0 is the fastest} -60 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 200 0 0 {name=CFIX0 model=cap_cmim w=1.56e-6 l=1.56e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 170 0 1 {name=l920 lab=x0}
C {devices/lab_pin.sym} -300 230 0 1 {name=l921 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 620 0 0 {name=CFIX1 model=cap_cmim w=1.56e-6 l=1.56e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 590 0 1 {name=l922 lab=x1}
C {devices/lab_pin.sym} -300 650 0 1 {name=l923 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 1040 0 0 {name=CFIX2 model=cap_cmim w=1.56e-6 l=1.56e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 1010 0 1 {name=l924 lab=x2}
C {devices/lab_pin.sym} -300 1070 0 1 {name=l925 lab=vss}
T {fixed 3.9 fF (1.56 um), always on: spends part of the extracted ring's spare top on the code 1 to 0 step;
1.56 rather than 1.8 um gives back the 1.3 fF that each node's power-down pull-down and its wiring add} -420 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CB1 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l89 lab=x0}
C {devices/lab_pin.sym} 0 230 0 1 {name=l90 lab=x0_b0}
T {unit 6.3 fF (2 um): the widest step, code 1 to 0, under 16% on the extracted ring at ss and -40 C} -60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=MNB00 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 180 170 0 1 {name=l91 lab=x0_b0}
C {devices/lab_pin.sym} 140 200 0 0 {name=l92 lab=band0}
C {devices/lab_pin.sym} 180 230 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 180 200 0 1 {name=l94 lab=vss}
T {W=0.5u: R_on*C well below a stage delay} 100 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 200 0 0 {name=CB2 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 1 {name=l95 lab=x0}
C {devices/lab_pin.sym} 380 230 0 1 {name=l96 lab=x0_b1}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=CB3 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 1 {name=l97 lab=x0}
C {devices/lab_pin.sym} 500 230 0 1 {name=l98 lab=x0_b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 200 0 0 {name=MNB01 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 680 170 0 1 {name=l99 lab=x0_b1}
C {devices/lab_pin.sym} 640 200 0 0 {name=l100 lab=band1}
C {devices/lab_pin.sym} 680 230 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 680 200 0 1 {name=l102 lab=vss}
T {W=1u: R_on*C well below a stage delay} 600 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 200 0 0 {name=CB4 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 170 0 1 {name=l103 lab=x0}
C {devices/lab_pin.sym} 880 230 0 1 {name=l104 lab=x0_b2}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CB5 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l105 lab=x0}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l106 lab=x0_b2}
C {sg13g2_pr/cap_cmim.sym} 1120 200 0 0 {name=CB6 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l107 lab=x0}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l108 lab=x0_b2}
C {sg13g2_pr/cap_cmim.sym} 1240 200 0 0 {name=CB7 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l109 lab=x0}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l110 lab=x0_b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNB02 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.38p ps=5.36u pd=2.76u
}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l111 lab=x0_b2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l112 lab=band2}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l114 lab=vss}
T {W=2u: R_on*C well below a stage delay} 1340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1620 200 0 0 {name=CB8 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l115 lab=x0}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l116 lab=x0_b3}
C {sg13g2_pr/cap_cmim.sym} 1740 200 0 0 {name=CB9 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 170 0 1 {name=l117 lab=x0}
C {devices/lab_pin.sym} 1740 230 0 1 {name=l118 lab=x0_b3}
C {sg13g2_pr/cap_cmim.sym} 1860 200 0 0 {name=CB10 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 170 0 1 {name=l119 lab=x0}
C {devices/lab_pin.sym} 1860 230 0 1 {name=l120 lab=x0_b3}
C {sg13g2_pr/cap_cmim.sym} 1980 200 0 0 {name=CB11 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 170 0 1 {name=l121 lab=x0}
C {devices/lab_pin.sym} 1980 230 0 1 {name=l122 lab=x0_b3}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=CB12 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l123 lab=x0}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l124 lab=x0_b3}
C {sg13g2_pr/cap_cmim.sym} 2220 200 0 0 {name=CB13 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l125 lab=x0}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l126 lab=x0_b3}
C {sg13g2_pr/cap_cmim.sym} 2340 200 0 0 {name=CB14 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 170 0 1 {name=l127 lab=x0}
C {devices/lab_pin.sym} 2340 230 0 1 {name=l128 lab=x0_b3}
C {sg13g2_pr/cap_cmim.sym} 2460 200 0 0 {name=CB15 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2460 170 0 1 {name=l129 lab=x0}
C {devices/lab_pin.sym} 2460 230 0 1 {name=l130 lab=x0_b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 200 0 0 {name=MNB03 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=0.76p ps=8.12u pd=5.52u
}
C {devices/lab_pin.sym} 2640 170 0 1 {name=l131 lab=x0_b3}
C {devices/lab_pin.sym} 2600 200 0 0 {name=l132 lab=band3}
C {devices/lab_pin.sym} 2640 230 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 2640 200 0 1 {name=l134 lab=vss}
T {W=4u: R_on*C well below a stage delay} 2560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 620 0 0 {name=CB16 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 590 0 1 {name=l135 lab=x1}
C {devices/lab_pin.sym} 0 650 0 1 {name=l136 lab=x1_b0}
T {unit 6.3 fF (2 um): the widest step, code 1 to 0, under 16% on the extracted ring at ss and -40 C} -60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 620 0 0 {name=MNB10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 180 590 0 1 {name=l137 lab=x1_b0}
C {devices/lab_pin.sym} 140 620 0 0 {name=l138 lab=band0}
C {devices/lab_pin.sym} 180 650 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 180 620 0 1 {name=l140 lab=vss}
T {W=0.5u: R_on*C well below a stage delay} 100 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 620 0 0 {name=CB17 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 590 0 1 {name=l141 lab=x1}
C {devices/lab_pin.sym} 380 650 0 1 {name=l142 lab=x1_b1}
C {sg13g2_pr/cap_cmim.sym} 500 620 0 0 {name=CB18 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 590 0 1 {name=l143 lab=x1}
C {devices/lab_pin.sym} 500 650 0 1 {name=l144 lab=x1_b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 620 0 0 {name=MNB11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 680 590 0 1 {name=l145 lab=x1_b1}
C {devices/lab_pin.sym} 640 620 0 0 {name=l146 lab=band1}
C {devices/lab_pin.sym} 680 650 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 680 620 0 1 {name=l148 lab=vss}
T {W=1u: R_on*C well below a stage delay} 600 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 620 0 0 {name=CB19 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 590 0 1 {name=l149 lab=x1}
C {devices/lab_pin.sym} 880 650 0 1 {name=l150 lab=x1_b2}
C {sg13g2_pr/cap_cmim.sym} 1000 620 0 0 {name=CB20 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 590 0 1 {name=l151 lab=x1}
C {devices/lab_pin.sym} 1000 650 0 1 {name=l152 lab=x1_b2}
C {sg13g2_pr/cap_cmim.sym} 1120 620 0 0 {name=CB21 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 590 0 1 {name=l153 lab=x1}
C {devices/lab_pin.sym} 1120 650 0 1 {name=l154 lab=x1_b2}
C {sg13g2_pr/cap_cmim.sym} 1240 620 0 0 {name=CB22 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 590 0 1 {name=l155 lab=x1}
C {devices/lab_pin.sym} 1240 650 0 1 {name=l156 lab=x1_b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 620 0 0 {name=MNB12 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.38p ps=5.36u pd=2.76u
}
C {devices/lab_pin.sym} 1420 590 0 1 {name=l157 lab=x1_b2}
C {devices/lab_pin.sym} 1380 620 0 0 {name=l158 lab=band2}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1420 620 0 1 {name=l160 lab=vss}
T {W=2u: R_on*C well below a stage delay} 1340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1620 620 0 0 {name=CB23 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 590 0 1 {name=l161 lab=x1}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l162 lab=x1_b3}
C {sg13g2_pr/cap_cmim.sym} 1740 620 0 0 {name=CB24 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 590 0 1 {name=l163 lab=x1}
C {devices/lab_pin.sym} 1740 650 0 1 {name=l164 lab=x1_b3}
C {sg13g2_pr/cap_cmim.sym} 1860 620 0 0 {name=CB25 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 590 0 1 {name=l165 lab=x1}
C {devices/lab_pin.sym} 1860 650 0 1 {name=l166 lab=x1_b3}
C {sg13g2_pr/cap_cmim.sym} 1980 620 0 0 {name=CB26 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 590 0 1 {name=l167 lab=x1}
C {devices/lab_pin.sym} 1980 650 0 1 {name=l168 lab=x1_b3}
C {sg13g2_pr/cap_cmim.sym} 2100 620 0 0 {name=CB27 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 590 0 1 {name=l169 lab=x1}
C {devices/lab_pin.sym} 2100 650 0 1 {name=l170 lab=x1_b3}
C {sg13g2_pr/cap_cmim.sym} 2220 620 0 0 {name=CB28 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 590 0 1 {name=l171 lab=x1}
C {devices/lab_pin.sym} 2220 650 0 1 {name=l172 lab=x1_b3}
C {sg13g2_pr/cap_cmim.sym} 2340 620 0 0 {name=CB29 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 590 0 1 {name=l173 lab=x1}
C {devices/lab_pin.sym} 2340 650 0 1 {name=l174 lab=x1_b3}
C {sg13g2_pr/cap_cmim.sym} 2460 620 0 0 {name=CB30 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2460 590 0 1 {name=l175 lab=x1}
C {devices/lab_pin.sym} 2460 650 0 1 {name=l176 lab=x1_b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 620 0 0 {name=MNB13 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=0.76p ps=8.12u pd=5.52u
}
C {devices/lab_pin.sym} 2640 590 0 1 {name=l177 lab=x1_b3}
C {devices/lab_pin.sym} 2600 620 0 0 {name=l178 lab=band3}
C {devices/lab_pin.sym} 2640 650 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2640 620 0 1 {name=l180 lab=vss}
T {W=4u: R_on*C well below a stage delay} 2560 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=CB31 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l181 lab=x2}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l182 lab=x2_b0}
T {unit 6.3 fF (2 um): the widest step, code 1 to 0, under 16% on the extracted ring at ss and -40 C} -60 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1040 0 0 {name=MNB20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 180 1010 0 1 {name=l183 lab=x2_b0}
C {devices/lab_pin.sym} 140 1040 0 0 {name=l184 lab=band0}
C {devices/lab_pin.sym} 180 1070 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 180 1040 0 1 {name=l186 lab=vss}
T {W=0.5u: R_on*C well below a stage delay} 100 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 1040 0 0 {name=CB32 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 1010 0 1 {name=l187 lab=x2}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l188 lab=x2_b1}
C {sg13g2_pr/cap_cmim.sym} 500 1040 0 0 {name=CB33 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1010 0 1 {name=l189 lab=x2}
C {devices/lab_pin.sym} 500 1070 0 1 {name=l190 lab=x2_b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1040 0 0 {name=MNB21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 680 1010 0 1 {name=l191 lab=x2_b1}
C {devices/lab_pin.sym} 640 1040 0 0 {name=l192 lab=band1}
C {devices/lab_pin.sym} 680 1070 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 680 1040 0 1 {name=l194 lab=vss}
T {W=1u: R_on*C well below a stage delay} 600 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 1040 0 0 {name=CB34 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 1010 0 1 {name=l195 lab=x2}
C {devices/lab_pin.sym} 880 1070 0 1 {name=l196 lab=x2_b2}
C {sg13g2_pr/cap_cmim.sym} 1000 1040 0 0 {name=CB35 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l197 lab=x2}
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l198 lab=x2_b2}
C {sg13g2_pr/cap_cmim.sym} 1120 1040 0 0 {name=CB36 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1010 0 1 {name=l199 lab=x2}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l200 lab=x2_b2}
C {sg13g2_pr/cap_cmim.sym} 1240 1040 0 0 {name=CB37 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1010 0 1 {name=l201 lab=x2}
C {devices/lab_pin.sym} 1240 1070 0 1 {name=l202 lab=x2_b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1040 0 0 {name=MNB22 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.38p ps=5.36u pd=2.76u
}
C {devices/lab_pin.sym} 1420 1010 0 1 {name=l203 lab=x2_b2}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l204 lab=band2}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 1420 1040 0 1 {name=l206 lab=vss}
T {W=2u: R_on*C well below a stage delay} 1340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1620 1040 0 0 {name=CB38 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l207 lab=x2}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l208 lab=x2_b3}
C {sg13g2_pr/cap_cmim.sym} 1740 1040 0 0 {name=CB39 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 1010 0 1 {name=l209 lab=x2}
C {devices/lab_pin.sym} 1740 1070 0 1 {name=l210 lab=x2_b3}
C {sg13g2_pr/cap_cmim.sym} 1860 1040 0 0 {name=CB40 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1010 0 1 {name=l211 lab=x2}
C {devices/lab_pin.sym} 1860 1070 0 1 {name=l212 lab=x2_b3}
C {sg13g2_pr/cap_cmim.sym} 1980 1040 0 0 {name=CB41 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1010 0 1 {name=l213 lab=x2}
C {devices/lab_pin.sym} 1980 1070 0 1 {name=l214 lab=x2_b3}
C {sg13g2_pr/cap_cmim.sym} 2100 1040 0 0 {name=CB42 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1010 0 1 {name=l215 lab=x2}
C {devices/lab_pin.sym} 2100 1070 0 1 {name=l216 lab=x2_b3}
C {sg13g2_pr/cap_cmim.sym} 2220 1040 0 0 {name=CB43 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1010 0 1 {name=l217 lab=x2}
C {devices/lab_pin.sym} 2220 1070 0 1 {name=l218 lab=x2_b3}
C {sg13g2_pr/cap_cmim.sym} 2340 1040 0 0 {name=CB44 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 1010 0 1 {name=l219 lab=x2}
C {devices/lab_pin.sym} 2340 1070 0 1 {name=l220 lab=x2_b3}
C {sg13g2_pr/cap_cmim.sym} 2460 1040 0 0 {name=CB45 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1010 0 1 {name=l221 lab=x2}
C {devices/lab_pin.sym} 2460 1070 0 1 {name=l222 lab=x2_b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 1040 0 0 {name=MNB23 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=0.76p ps=8.12u pd=5.52u
}
C {devices/lab_pin.sym} 2640 1010 0 1 {name=l223 lab=x2_b3}
C {devices/lab_pin.sym} 2600 1040 0 0 {name=l224 lab=band3}
C {devices/lab_pin.sym} 2640 1070 0 1 {name=l225 lab=vss}
C {devices/lab_pin.sym} 2640 1040 0 1 {name=l226 lab=vss}
T {W=4u: R_on*C well below a stage delay} 2560 1090 0 0 0.2 0.2 {}
T {Injection switch and load balance} -60 1520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=MNSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l227 lab=x0}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l228 lab=pulse}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l229 lab=sw_s}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l230 lab=vss}
T {W=1u: on-resistance well below the limiter's} -60 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNLIM l=0.26u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u
}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l900 lab=sw_s}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l901 lab=n_starve}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l902 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l903 lab=vss}
T {limiter, W=0.7u L=0.26u, 0.07 of MNS: sinks that share of the stage current, which sets beta near 0.09} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1660 0 0 {name=MNSWD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l231 lab=x1}
C {devices/lab_pin.sym} 400 1660 0 0 {name=l232 lab=vss}
C {devices/lab_pin.sym} 440 1690 0 1 {name=l233 lab=vss}
C {devices/lab_pin.sym} 440 1660 0 1 {name=l234 lab=vss}
T {dummy of MNSW drain on x1} 360 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1660 0 0 {name=MNSWD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 860 1630 0 1 {name=l235 lab=x2}
C {devices/lab_pin.sym} 820 1660 0 0 {name=l236 lab=vss}
C {devices/lab_pin.sym} 860 1690 0 1 {name=l237 lab=vss}
C {devices/lab_pin.sym} 860 1660 0 1 {name=l238 lab=vss}
T {dummy of MNSW drain on x2} 780 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1660 0 0 {name=MPLD0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u
}
C {devices/lab_pin.sym} 1280 1630 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 1240 1660 0 0 {name=l240 lab=x0}
C {devices/lab_pin.sym} 1280 1690 0 1 {name=l241 lab=dum0}
C {devices/lab_pin.sym} 1280 1660 0 1 {name=l242 lab=vdd}
T {dummy of the buf input} 1200 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1660 0 0 {name=MNLD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 1700 1630 0 1 {name=l243 lab=dum0}
C {devices/lab_pin.sym} 1660 1660 0 0 {name=l244 lab=x0}
C {devices/lab_pin.sym} 1700 1690 0 1 {name=l245 lab=vss}
C {devices/lab_pin.sym} 1700 1660 0 1 {name=l246 lab=vss}
T {dummy of the buf input} 1620 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1660 0 0 {name=MPLD2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 2080 1660 0 0 {name=l248 lab=x2}
C {devices/lab_pin.sym} 2120 1690 0 1 {name=l249 lab=dum2}
C {devices/lab_pin.sym} 2120 1660 0 1 {name=l250 lab=vdd}
T {dummy of a dfrbp_1 D input} 2040 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1660 0 0 {name=MNLD2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
}
C {devices/lab_pin.sym} 2540 1630 0 1 {name=l251 lab=dum2}
C {devices/lab_pin.sym} 2500 1660 0 0 {name=l252 lab=x2}
C {devices/lab_pin.sym} 2540 1690 0 1 {name=l253 lab=vss}
C {devices/lab_pin.sym} 2540 1660 0 1 {name=l254 lab=vss}
T {dummy of a dfrbp_1 D input} 2460 1710 0 0 0.2 0.2 {}
T {Power-down} -60 2000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2140 0 0 {name=MPPDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l300 lab=vdd}
C {devices/lab_pin.sym} -20 2140 0 0 {name=l301 lab=pd}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l302 lab=pd_b}
C {devices/lab_pin.sym} 20 2140 0 1 {name=l303 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2260 0 0 {name=MNPDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l304 lab=pd_b}
C {devices/lab_pin.sym} -20 2260 0 0 {name=l305 lab=pd}
C {devices/lab_pin.sym} 20 2290 0 1 {name=l306 lab=vss}
C {devices/lab_pin.sym} 20 2260 0 1 {name=l307 lab=vss}
T {pd_b inverter, W=1u/0.5u: charges the switch gates (about 0.6 pF) in a few ns} -60 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2140 0 0 {name=MPPGOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 440 2110 0 1 {name=l308 lab=vdd}
C {devices/lab_pin.sym} 400 2140 0 0 {name=l309 lab=pd_b}
C {devices/lab_pin.sym} 440 2170 0 1 {name=l310 lab=pg}
C {devices/lab_pin.sym} 440 2140 0 1 {name=l311 lab=vdd}
T {W=1u: holds pg at vdd against leakage once the sinks are cut, and lifts pg's 5 pF in about 10 ns.
Off, it leaks 15 nA into pg at ff and 125 C, against 0.9 mA in MPD.} 360 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2140 0 0 {name=MNNSOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {devices/lab_pin.sym} 860 2110 0 1 {name=l312 lab=n_starve}
C {devices/lab_pin.sym} 820 2140 0 0 {name=l313 lab=pd}
C {devices/lab_pin.sym} 860 2170 0 1 {name=l314 lab=vss}
C {devices/lab_pin.sym} 860 2140 0 1 {name=l315 lab=vss}
T {W=1u: holds n_starve at vss against MPN's leakage} 780 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2140 0 0 {name=MNINTSW l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=47.1p ad=45.6p ps=268.84u pd=258.24u
}
C {devices/lab_pin.sym} 1280 2110 0 1 {name=l316 lab=foot_int}
C {devices/lab_pin.sym} 1240 2140 0 0 {name=l317 lab=pd_b}
C {devices/lab_pin.sym} 1280 2170 0 1 {name=l318 lab=vss}
C {devices/lab_pin.sym} 1280 2140 0 1 {name=l319 lab=vss}
T {W=240u: cuts MNINT in pd, since v_int is held near mid-rail. About 3.8 Ohm at ss, 125 C
and 1 mA, 1.6% of RINT's 240 Ohm, so the top of the range loses about 0.5%.} 1200 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2140 0 0 {name=MNPROPSW l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u
}
C {devices/lab_pin.sym} 1700 2110 0 1 {name=l320 lab=foot_prop}
C {devices/lab_pin.sym} 1660 2140 0 0 {name=l321 lab=pd_b}
C {devices/lab_pin.sym} 1700 2170 0 1 {name=l322 lab=vss}
C {devices/lab_pin.sym} 1700 2140 0 1 {name=l323 lab=vss}
T {W=30u: cuts MNPROP in pd. About 31 Ohm at ss and 125 C, under 3% of RPROP's 1.17 kOhm} 1620 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2140 0 0 {name=MNMINOFF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {devices/lab_pin.sym} 2120 2110 0 1 {name=l324 lab=min_f}
C {devices/lab_pin.sym} 2080 2140 0 0 {name=l325 lab=pd}
C {devices/lab_pin.sym} 2120 2170 0 1 {name=l326 lab=vss}
C {devices/lab_pin.sym} 2120 2140 0 1 {name=l327 lab=vss}
T {pulls MNMIN's gate to vss in pd. L=0.5u keeps its leakage off the filtered node.
On power-up min_f recovers through RMINF, 4.4 time constants within the 6 us bias wait.} 2040 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2140 0 0 {name=MNXOFF0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {devices/lab_pin.sym} 2540 2110 0 1 {name=l328 lab=x0}
C {devices/lab_pin.sym} 2500 2140 0 0 {name=l329 lab=pd}
C {devices/lab_pin.sym} 2540 2170 0 1 {name=l330 lab=vss}
C {devices/lab_pin.sym} 2540 2140 0 1 {name=l331 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 2140 0 0 {name=MNXOFF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {devices/lab_pin.sym} 2960 2110 0 1 {name=l332 lab=x1}
C {devices/lab_pin.sym} 2920 2140 0 0 {name=l333 lab=pd}
C {devices/lab_pin.sym} 2960 2170 0 1 {name=l334 lab=vss}
C {devices/lab_pin.sym} 2960 2140 0 1 {name=l335 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 2140 0 0 {name=MNXOFF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {devices/lab_pin.sym} 3380 2110 0 1 {name=l336 lab=x2}
C {devices/lab_pin.sym} 3340 2140 0 0 {name=l337 lab=pd}
C {devices/lab_pin.sym} 3380 2170 0 1 {name=l338 lab=vss}
C {devices/lab_pin.sym} 3380 2140 0 1 {name=l339 lab=vss}
T {node pull-downs, alike on x0, x1 and x2. W=0.3u adds about 0.3 fF to a node and still
holds it within 1 mV of vss against the off MPS at ff, 1.26 V and 125 C.} 2460 2190 0 0 0.2 0.2 {}
