v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=iin dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=outp dir=out}
B 5 117.5 37.5 122.5 42.5 {name=outn dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=gain_hi dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
T {iin} -95 -46 0 0 0.2 0.2 {}
T {gain_hi} -95 34 0 0 0.2 0.2 {}
T {outp} 95 -46 0 1 0.2 0.2 {}
T {outn} 95 34 0 1 0.2 0.2 {}
T {vdd} 5 -76 0 0 0.2 0.2 {}
T {vss} 5 64 0 0 0.2 0.2 {}
