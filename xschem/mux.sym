v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* mux.sym  --  symbol of the sensor and reference select switch
* =============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -140 0 -120 0 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 120 -10 140 -10 {}
L 4 120 10 140 10 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=vcm dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=snsr dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=rref dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=sel dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=selb dir=in}
B 5 137.5 -12.5 142.5 -7.5 {name=ym dir=inout}
B 5 137.5 7.5 142.5 12.5 {name=y dir=inout}
T {vdd} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 45 0 0 0.2 0.2 {hcenter=true}
T {vcm} -115 0 0 0 0.2 0.2 {vcenter=true}
T {snsr} -115 -40 0 0 0.2 0.2 {vcenter=true}
T {rref} -115 -20 0 0 0.2 0.2 {vcenter=true}
T {sel} -115 20 0 0 0.2 0.2 {vcenter=true}
T {selb} -115 40 0 0 0.2 0.2 {vcenter=true}
T {ym} 115 -10 0 1 0.2 0.2 {vcenter=true}
T {y} 115 10 0 1 0.2 0.2 {vcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -120 -76 0 0 0.2 0.2 {}
