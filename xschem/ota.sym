v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=VDD dir=inout}
B 5 -142.5 -72.5 -137.5 -67.5 {name=VSS dir=inout}
B 5 -142.5 -52.5 -137.5 -47.5 {name=INP dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=INN dir=in}
B 5 137.5 -92.5 142.5 -87.5 {name=OUT dir=out}
B 5 137.5 -72.5 142.5 -67.5 {name=X dir=inout}
B 5 137.5 -52.5 142.5 -47.5 {name=SX dir=inout}
B 5 137.5 -32.5 142.5 -27.5 {name=SD dir=inout}
B 5 137.5 -12.5 142.5 -7.5 {name=MILLER dir=inout}
B 5 -142.5 -12.5 -137.5 -7.5 {name=PTAIL dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=PFOLD dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=NCAS dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=PLOAD2 dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=PD dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=PDB dir=in}
L 4 -140 -90 -120 -90 {}
T {VDD} -115 -96 0 0 0.2 0.2 {}
L 4 -140 -70 -120 -70 {}
T {VSS} -115 -76 0 0 0.2 0.2 {}
L 4 -140 -50 -120 -50 {}
T {INP} -115 -56 0 0 0.2 0.2 {}
L 4 -140 -30 -120 -30 {}
T {INN} -115 -36 0 0 0.2 0.2 {}
L 4 -140 -10 -120 -10 {}
T {PTAIL} -115 -16 0 0 0.2 0.2 {}
L 4 -140 10 -120 10 {}
T {PFOLD} -115 4 0 0 0.2 0.2 {}
L 4 -140 30 -120 30 {}
T {NCAS} -115 24 0 0 0.2 0.2 {}
L 4 -140 50 -120 50 {}
T {PLOAD2} -115 44 0 0 0.2 0.2 {}
L 4 -140 70 -120 70 {}
T {PD} -115 64 0 0 0.2 0.2 {}
L 4 -140 90 -120 90 {}
T {PDB} -115 84 0 0 0.2 0.2 {}
L 4 120 -90 140 -90 {}
T {OUT} 115 -96 0 1 0.2 0.2 {}
L 4 120 -70 140 -70 {}
T {X} 115 -76 0 1 0.2 0.2 {}
L 4 120 -50 140 -50 {}
T {SX} 115 -56 0 1 0.2 0.2 {}
L 4 120 -30 140 -30 {}
T {SD} 115 -36 0 1 0.2 0.2 {}
L 4 120 -10 140 -10 {}
T {MILLER} 115 -16 0 1 0.2 0.2 {}
P 4 5 -120 -100 120 -100 120 120 -120 120 -120 -100 {}
T {ota} 0 -130 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 130 0 0 0.2 0.2 {hcenter=true}
