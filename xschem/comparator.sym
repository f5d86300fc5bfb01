v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* comparator.sym  --  symbol of the StrongARM comparator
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
L 4 -120 -40 120 -40 {}
L 4 120 -40 120 40 {}
L 4 120 40 -120 40 {}
L 4 -120 40 -120 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -140 20 -120 20 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 120 0 140 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=clk dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inp dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=inn dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=cmp dir=out}
T {vdd} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 25 0 0 0.2 0.2 {hcenter=true}
T {clk} -115 20 0 0 0.2 0.2 {vcenter=true}
T {inp} -115 -20 0 0 0.2 0.2 {vcenter=true}
T {inn} -115 0 0 0 0.2 0.2 {vcenter=true}
T {cmp} 115 0 0 1 0.2 0.2 {vcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -120 -56 0 0 0.2 0.2 {}
