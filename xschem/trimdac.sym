v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VDD dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VSS dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=TRIM5 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=TRIM4 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=TRIM3 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=TRIM2 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=TRIM1 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=TRIM0 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=PTRIM dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=IX dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=IDL dir=inout}
L 4 -140 -80.0 -120 -80.0 {}
T {VDD} -115 -86.0 0 0 0.2 0.2 {}
L 4 -140 -60.0 -120 -60.0 {}
T {VSS} -115 -66.0 0 0 0.2 0.2 {}
L 4 -140 -40.0 -120 -40.0 {}
T {TRIM5} -115 -46.0 0 0 0.2 0.2 {}
L 4 -140 -20.0 -120 -20.0 {}
T {TRIM4} -115 -26.0 0 0 0.2 0.2 {}
L 4 -140 0.0 -120 0.0 {}
T {TRIM3} -115 -6.0 0 0 0.2 0.2 {}
L 4 -140 20.0 -120 20.0 {}
T {TRIM2} -115 14.0 0 0 0.2 0.2 {}
L 4 -140 40.0 -120 40.0 {}
T {TRIM1} -115 34.0 0 0 0.2 0.2 {}
L 4 -140 60.0 -120 60.0 {}
T {TRIM0} -115 54.0 0 0 0.2 0.2 {}
L 4 -140 80.0 -120 80.0 {}
T {PTRIM} -115 74.0 0 0 0.2 0.2 {}
L 4 120 -80.0 140 -80.0 {}
T {IX} 115 -86.0 0 1 0.2 0.2 {}
L 4 120 -60.0 140 -60.0 {}
T {IDL} 115 -66.0 0 1 0.2 0.2 {}
P 4 5 -120 -100.0 120 -100.0 120 100.0 -120 100.0 -120 -100.0 {}
T {trimdac} 0 -130.0 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 110.0 0 0 0.2 0.2 {hcenter=true}
