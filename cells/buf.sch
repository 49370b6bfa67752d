v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -250 0 0 {name=p1 lab=in}
C {devices/opin.sym} -120 -250 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -120 -220 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -120 -190 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u
}
T {W=1.2u: fixed, same load as div input on x2} -60 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l3 lab=n1}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
T {W=0.5u: fixed, same load as div input on x2} -60 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=n1}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -40 0 0 {name=MP2 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u
}
T {W=3.5u: P/N 1.9 centres the duty cycle, since the ring's starving heads give x1 a longer high time} 340 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l11 lab=n2}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN2 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.612p ad=0.612p ps=4.28u pd=4.28u
}
T {W=1.8u: taper 4} 340 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 30 0 1 {name=l13 lab=n2}
C {devices/lab_pin.sym} 380 60 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 420 90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 60 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -40 0 0 {name=MP3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u
}
T {W=20u ng=4: P/N 2.5 balances out edges} 740 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l18 lab=n2}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l19 lab=n3}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MN3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u
}
T {W=8u ng=2: taper 4} 740 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 30 0 1 {name=l21 lab=n3}
C {devices/lab_pin.sym} 780 60 0 0 {name=l22 lab=n2}
C {devices/lab_pin.sym} 820 90 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 60 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -40 0 0 {name=MP4 l=0.13u w=70.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.7p ad=13.38p ps=85.88u pd=76.48u
}
T {W=70.4u ng=16: P/N 2.7 for equal out edges} 1140 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l26 lab=n3}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MN4 l=0.13u w=26u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.915p ad=4.94p ps=36.14u pd=29.04u
}
T {W=26u ng=8: taper 3.4, 44 ps fall into 200 fF} 1140 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l30 lab=n3}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l32 lab=vss}
