v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* bias_mirror.sym  --  symbol of the VCII bias mirror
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
L 4 -140 0 -120 0 {}
L 4 120 -10 140 -10 {}
L 4 120 10 140 10 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=ibias dir=in}
B 5 137.5 -12.5 142.5 -7.5 {name=vpb dir=out}
B 5 137.5 7.5 142.5 12.5 {name=vgp dir=out}
T {vdd} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 25 0 0 0.2 0.2 {hcenter=true}
T {ibias} -115 0 0 0 0.2 0.2 {vcenter=true}
T {vpb} 115 -10 0 1 0.2 0.2 {vcenter=true}
T {vgp} 115 10 0 1 0.2 0.2 {vcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -120 -56 0 0 0.2 0.2 {}
