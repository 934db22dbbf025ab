v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 80 -10 60 -10 {}
L 4 80 10 60 10 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=A dir=in sim_pinnumber=1}
B 5 -82.5 7.5 -77.5 12.5 {name=B dir=in sim_pinnumber=2}
B 5 77.5 -12.5 82.5 -7.5 {name=Q dir=out sim_pinnumber=3}
B 5 77.5 7.5 82.5 12.5 {name=QN dir=out sim_pinnumber=4}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout sim_pinnumber=5}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout sim_pinnumber=6}
T {A} -55 -16 0 0 0.2 0.2 {}
T {B} -55 4 0 0 0.2 0.2 {}
T {Q} 55 -16 0 1 0.2 0.2 {}
T {QN} 55 4 0 1 0.2 0.2 {}
T {VPWR} 0 -38 0 0 0.2 0.2 {hcenter=true}
T {VGND} 0 26 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -74 0 0 0.2 0.2 {hcenter=true}
