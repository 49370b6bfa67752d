v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=v_int dir=in}
B 5 -82.5 -122.5 -77.5 -117.5 {name=v_prop dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=i_min dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=band3 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=band2 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=band1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=band0 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=pulse dir=in}
B 5 77.5 -142.5 82.5 -137.5 {name=x0 dir=out}
B 5 77.5 -122.5 82.5 -117.5 {name=x1 dir=out}
B 5 77.5 -102.5 82.5 -97.5 {name=x2 dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=n_starve dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=pg dir=out}
B 5 -82.5 77.5 -77.5 82.5 {name=pd dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} -30 120 0 0 0.2 0.2 {}
