v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=v_int}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=v_prop}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=i_ring}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=band3}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=band2}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=band1}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=band0}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=pulse}
C {devices/opin.sym} -400 -160 0 0 {name=p9 lab=x0}
C {devices/opin.sym} -400 -130 0 0 {name=p10 lab=x1}
C {devices/opin.sym} -400 -100 0 0 {name=p11 lab=x2}
C {devices/opin.sym} -400 -70 0 0 {name=p12 lab=n_starve}
C {devices/opin.sym} -400 -40 0 0 {name=p13 lab=pg}
C {devices/opin.sym} -400 -10 0 0 {name=p14 lab=clk_out}
C {devices/ipin.sym} -400 80 0 0 {name=p17 lab=pd}
C {devices/iopin.sym} -400 20 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 50 0 0 {name=p16 lab=vss}
T {ring with its bank, pull-down switch and limiter; the drawn cell's wiring comes from extraction} -120 -460 0 0 0.2 0.2 {}
C {ring.sym} 0 -200 0 0 {name=xring}
C {devices/lab_pin.sym} -80 -340 0 0 {name=l1 lab=v_int}
C {devices/lab_pin.sym} -80 -320 0 0 {name=l2 lab=v_prop}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l3 lab=i_ring}
C {devices/lab_pin.sym} -80 -260 0 0 {name=l4 lab=band3}
C {devices/lab_pin.sym} -80 -240 0 0 {name=l5 lab=band2}
C {devices/lab_pin.sym} -80 -220 0 0 {name=l6 lab=band1}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l7 lab=band0}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l8 lab=pulse}
C {devices/lab_pin.sym} 80 -340 0 1 {name=l9 lab=x0}
C {devices/lab_pin.sym} 80 -320 0 1 {name=l10 lab=x1}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l11 lab=x2}
C {devices/lab_pin.sym} 80 -260 0 1 {name=l12 lab=n_starve}
C {devices/lab_pin.sym} 80 -240 0 1 {name=l13 lab=pg}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l20 lab=pd}
C {devices/lab_pin.sym} 0 -360 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l15 lab=vss}
T {output buffer, driven from x1} 200 -100 0 0 0.2 0.2 {}
C {buf.sym} 300 0 0 0 {name=xbuf}
C {devices/lab_pin.sym} 240 0 0 0 {name=l16 lab=x1}
C {devices/lab_pin.sym} 360 0 0 1 {name=l17 lab=clk_out}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 300 40 0 0 {name=l19 lab=vss}
