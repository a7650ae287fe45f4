v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VDD dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VSS dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=INP dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=INN dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=OUT dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=X dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=DL dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=PTAIL dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=PLOAD2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=PDB dir=in}
L 4 -140 -60.0 -120 -60.0 {}
T {VDD} -115 -66.0 0 0 0.2 0.2 {}
L 4 -140 -40.0 -120 -40.0 {}
T {VSS} -115 -46.0 0 0 0.2 0.2 {}
L 4 -140 -20.0 -120 -20.0 {}
T {INP} -115 -26.0 0 0 0.2 0.2 {}
L 4 -140 0.0 -120 0.0 {}
T {INN} -115 -6.0 0 0 0.2 0.2 {}
L 4 120 -60.0 140 -60.0 {}
T {OUT} 115 -66.0 0 1 0.2 0.2 {}
L 4 120 -40.0 140 -40.0 {}
T {X} 115 -46.0 0 1 0.2 0.2 {}
L 4 120 -20.0 140 -20.0 {}
T {DL} 115 -26.0 0 1 0.2 0.2 {}
L 4 -140 20.0 -120 20.0 {}
T {PTAIL} -115 14.0 0 0 0.2 0.2 {}
L 4 -140 40.0 -120 40.0 {}
T {PLOAD2} -115 34.0 0 0 0.2 0.2 {}
L 4 -140 60.0 -120 60.0 {}
T {PDB} -115 54.0 0 0 0.2 0.2 {}
P 4 5 -120 -80.0 120 -80.0 120 80.0 -120 80.0 -120 -80.0 {}
T {ota} 0 -110.0 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 90.0 0 0 0.2 0.2 {hcenter=true}
