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
L 4 -80 -100 -80 100 {}
L 4 -80 -100 120 0 {}
L 4 -80 100 120 0 {}
L 4 0 -100 0 -60 {}
L 4 0 60 0 100 {}
L 4 -40 80 -40 100 {}
L 4 -120 -40 -80 -40 {}
L 4 -120 40 -80 40 {}
L 4 120 0 160 0 {}
L 4 -70 -40 -60 -40 {}
L 4 -65 -45 -65 -35 {}
L 4 -70 40 -60 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=in}
B 5 157.5 -2.5 162.5 2.5 {name=out dir=out}
B 5 -42.5 97.5 -37.5 102.5 {name=ibias dir=in}
T {vdd} 5 -95 0 0 0.15 0.15 {layer=7}
T {vss} 5 80 0 0 0.15 0.15 {layer=7}
T {inp} -117.5 -52.5 0 0 0.15 0.15 {layer=7}
T {inn} -117.5 27.5 0 0 0.15 0.15 {layer=7}
T {out} 125 -12.5 0 0 0.15 0.15 {layer=7}
T {ibias} -65 80 0 1 0.15 0.15 {layer=7}
T {@name} -75 -130 0 0 0.2 0.2 {}
T {@symname} -20 -10 0 0 0.2 0.2 {}
