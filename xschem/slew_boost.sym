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
B 5 137.5 -92.5 142.5 -87.5 {name=MILLER dir=inout}
B 5 137.5 -72.5 142.5 -67.5 {name=OUT dir=inout}
B 5 -142.5 -52.5 -137.5 -47.5 {name=UP dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=UP_B dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=DN dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=DN_B dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=PBU dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=PBD dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=NBU dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=NBD dir=in}
L 4 -140 -90.0 -120 -90.0 {}
T {VDD} -115 -96.0 0 0 0.2 0.2 {}
L 4 -140 -70.0 -120 -70.0 {}
T {VSS} -115 -76.0 0 0 0.2 0.2 {}
L 4 120 -90.0 140 -90.0 {}
T {MILLER} 115 -96.0 0 1 0.2 0.2 {}
L 4 120 -70.0 140 -70.0 {}
T {OUT} 115 -76.0 0 1 0.2 0.2 {}
L 4 -140 -50.0 -120 -50.0 {}
T {UP} -115 -56.0 0 0 0.2 0.2 {}
L 4 -140 -30.0 -120 -30.0 {}
T {UP_B} -115 -36.0 0 0 0.2 0.2 {}
L 4 -140 -10.0 -120 -10.0 {}
T {DN} -115 -16.0 0 0 0.2 0.2 {}
L 4 -140 10.0 -120 10.0 {}
T {DN_B} -115 4.0 0 0 0.2 0.2 {}
L 4 -140 30.0 -120 30.0 {}
T {PBU} -115 24.0 0 0 0.2 0.2 {}
L 4 -140 50.0 -120 50.0 {}
T {PBD} -115 44.0 0 0 0.2 0.2 {}
L 4 -140 70.0 -120 70.0 {}
T {NBU} -115 64.0 0 0 0.2 0.2 {}
L 4 -140 90.0 -120 90.0 {}
T {NBD} -115 84.0 0 0 0.2 0.2 {}
P 4 5 -120 -110.0 120 -110.0 120 110.0 -120 110.0 -120 -110.0 {}
T {slew_boost} 0 -140.0 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 120.0 0 0 0.2 0.2 {hcenter=true}
