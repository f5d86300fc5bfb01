v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* cap_x.sym  --  symbol of the 20 pF capacitor at X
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
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=top dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=bot dir=inout}
T {top} 0 -25 0 0 0.2 0.2 {hcenter=true}
T {bot} 0 15 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -60 -46 0 0 0.2 0.2 {}
