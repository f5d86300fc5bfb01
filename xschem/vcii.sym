v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* vcii.sym  --  symbol of the bulk-driven VCII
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
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 120 -20 140 -20 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=y dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=ys dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=x dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=z dir=out}
B 5 137.5 17.5 142.5 22.5 {name=zs dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=vcm dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=vpb dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=vgp dir=in}
T {vdd} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 45 0 0 0.2 0.2 {hcenter=true}
T {y} -115 -40 0 0 0.2 0.2 {vcenter=true}
T {ys} -115 -20 0 0 0.2 0.2 {vcenter=true}
T {x} 115 -20 0 1 0.2 0.2 {vcenter=true}
T {z} 115 0 0 1 0.2 0.2 {vcenter=true}
T {zs} 115 20 0 1 0.2 0.2 {vcenter=true}
T {vcm} -115 0 0 0 0.2 0.2 {vcenter=true}
T {vpb} -115 20 0 0 0.2 0.2 {vcenter=true}
T {vgp} -115 40 0 0 0.2 0.2 {vcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -120 -76 0 0 0.2 0.2 {}
