v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 280 80 280 {}
L 4 -80 -20 -80 280 {}
L 4 80 -20 80 280 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=IBIAS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=PD dir=in}
B 5 97.5 57.5 102.5 62.5 {name=PDB dir=out}
B 5 97.5 77.5 102.5 82.5 {name=PTAIL dir=out}
B 5 97.5 97.5 102.5 102.5 {name=PLOAD2 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=PDET dir=out}
B 5 97.5 137.5 102.5 142.5 {name=PTRIM dir=out}
B 5 97.5 157.5 102.5 162.5 {name=PBU dir=out}
B 5 97.5 177.5 102.5 182.5 {name=PBD dir=out}
B 5 97.5 197.5 102.5 202.5 {name=NBU dir=out}
B 5 97.5 217.5 102.5 222.5 {name=NBD dir=out}
B 5 97.5 237.5 102.5 242.5 {name=PFOLD dir=out}
B 5 97.5 257.5 102.5 262.5 {name=NCAS dir=out}
L 4 80 0 100 0 {}
T {VDD} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {VSS} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {IBIAS} 75 34 0 1 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {PD} -75 -6 0 0 0.2 0.2 {}
L 4 80 60 100 60 {}
T {PDB} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {PTAIL} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {PLOAD2} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
T {PDET} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
T {PTRIM} 75 134 0 1 0.2 0.2 {}
L 4 80 160 100 160 {}
T {PBU} 75 154 0 1 0.2 0.2 {}
L 4 80 180 100 180 {}
T {PBD} 75 174 0 1 0.2 0.2 {}
L 4 80 200 100 200 {}
T {NBU} 75 194 0 1 0.2 0.2 {}
L 4 80 220 100 220 {}
T {NBD} 75 214 0 1 0.2 0.2 {}
L 4 80 240 100 240 {}
T {PFOLD} 75 234 0 1 0.2 0.2 {}
L 4 80 260 100 260 {}
T {NCAS} 75 254 0 1 0.2 0.2 {}
T {bias} -40 285 0 0 0.25 0.25 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
