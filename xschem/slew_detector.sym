v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=VDD dir=inout}
B 5 -142.5 -32.5 -137.5 -27.5 {name=VSS dir=inout}
B 5 -142.5 -12.5 -137.5 -7.5 {name=INP dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=INN dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=PDET dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=PD dir=in}
B 5 137.5 -52.5 142.5 -47.5 {name=FIRE dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=FIRE_B dir=out}
L 4 -140 -50.0 -120 -50.0 {}
T {VDD} -115 -56.0 0 0 0.2 0.2 {}
L 4 -140 -30.0 -120 -30.0 {}
T {VSS} -115 -36.0 0 0 0.2 0.2 {}
L 4 -140 -10.0 -120 -10.0 {}
T {INP} -115 -16.0 0 0 0.2 0.2 {}
L 4 -140 10.0 -120 10.0 {}
T {INN} -115 4.0 0 0 0.2 0.2 {}
L 4 -140 30.0 -120 30.0 {}
T {PDET} -115 24.0 0 0 0.2 0.2 {}
L 4 -140 50.0 -120 50.0 {}
T {PD} -115 44.0 0 0 0.2 0.2 {}
L 4 120 -50.0 140 -50.0 {}
T {FIRE} 115 -56.0 0 1 0.2 0.2 {}
L 4 120 -30.0 140 -30.0 {}
T {FIRE_B} 115 -36.0 0 1 0.2 0.2 {}
P 4 5 -120 -70.0 120 -70.0 120 70.0 -120 70.0 -120 -70.0 {}
T {slew_detector} 0 -100.0 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 80.0 0 0 0.2 0.2 {hcenter=true}
