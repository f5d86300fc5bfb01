v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* channel.sym  --  symbol of the channel in spice/channel.spice
* =============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path channel.sym]]/../spice/channel.spice])"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 160 {}
L 4 120 160 -120 160 {}
L 4 -120 160 -120 -160 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 120 -120 120 {}
L 4 -140 140 -120 140 {}
L 4 120 -100 140 -100 {}
L 4 120 0 140 0 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
B 5 -142.5 -142.5 -137.5 -137.5 {name=ibias dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=vcm dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vcmp dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=snsr dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=rref dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=vout dir=out}
B 5 -142.5 -22.5 -137.5 -17.5 {name=clk dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=cmp_en dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=cmp dir=out}
B 5 -142.5 17.5 -137.5 22.5 {name=trim4 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=trim3 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=trim2 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=trim1 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=trim0 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=half dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=sel_ref dir=in}
T {vdd} 0 -155 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 145 0 0 0.2 0.2 {hcenter=true}
T {ibias} -115 -140 0 0 0.2 0.2 {vcenter=true}
T {vcm} -115 -120 0 0 0.2 0.2 {vcenter=true}
T {vcmp} -115 -100 0 0 0.2 0.2 {vcenter=true}
T {snsr} -115 -80 0 0 0.2 0.2 {vcenter=true}
T {rref} -115 -60 0 0 0.2 0.2 {vcenter=true}
T {vout} 115 -100 0 1 0.2 0.2 {vcenter=true}
T {clk} -115 -20 0 0 0.2 0.2 {vcenter=true}
T {cmp_en} -115 0 0 0 0.2 0.2 {vcenter=true}
T {cmp} 115 0 0 1 0.2 0.2 {vcenter=true}
T {trim4} -115 20 0 0 0.2 0.2 {vcenter=true}
T {trim3} -115 40 0 0 0.2 0.2 {vcenter=true}
T {trim2} -115 60 0 0 0.2 0.2 {vcenter=true}
T {trim1} -115 80 0 0 0.2 0.2 {vcenter=true}
T {trim0} -115 100 0 0 0.2 0.2 {vcenter=true}
T {half} -115 120 0 0 0.2 0.2 {vcenter=true}
T {sel_ref} -115 140 0 0 0.2 0.2 {vcenter=true}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -120 -176 0 0 0.2 0.2 {}
