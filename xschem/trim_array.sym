v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* trim_array.sym  --  symbol of the five-bit trim resistor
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
L 4 -120 -130 120 -130 {}
L 4 120 -130 120 130 {}
L 4 120 130 -120 130 {}
L 4 -120 130 -120 -130 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 -140 -110 -120 -110 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 -140 70 -120 70 {}
L 4 -140 90 -120 90 {}
L 4 -140 110 -120 110 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=a dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=b dir=inout}
B 5 -142.5 -112.5 -137.5 -107.5 {name=t0 dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=t1 dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=t2 dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=t3 dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=t4 dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=t0b dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=t1b dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=t2b dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=t3b dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=t4b dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=half dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=halfb dir=in}
T {vdd} 0 -125 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 115 0 0 0.2 0.2 {hcenter=true}
T {a} 115 -20 0 1 0.2 0.2 {vcenter=true}
T {b} 115 20 0 1 0.2 0.2 {vcenter=true}
T {t0} -115 -110 0 0 0.2 0.2 {vcenter=true}
T {t1} -115 -90 0 0 0.2 0.2 {vcenter=true}
T {t2} -115 -70 0 0 0.2 0.2 {vcenter=true}
T {t3} -115 -50 0 0 0.2 0.2 {vcenter=true}
T {t4} -115 -30 0 0 0.2 0.2 {vcenter=true}
T {t0b} -115 -10 0 0 0.2 0.2 {vcenter=true}
T {t1b} -115 10 0 0 0.2 0.2 {vcenter=true}
T {t2b} -115 30 0 0 0.2 0.2 {vcenter=true}
T {t3b} -115 50 0 0 0.2 0.2 {vcenter=true}
T {t4b} -115 70 0 0 0.2 0.2 {vcenter=true}
T {half} -115 90 0 0 0.2 0.2 {vcenter=true}
T {halfb} -115 110 0 0 0.2 0.2 {vcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -120 -146 0 0 0.2 0.2 {}
