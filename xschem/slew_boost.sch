v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SLEW BOOST} -400 -640 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -530 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -500 0 0 {name=p3 lab=MILLER}
C {devices/iopin.sym} -400 -470 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=UP}
C {devices/ipin.sym} -400 -410 0 0 {name=p6 lab=UP_B}
C {devices/ipin.sym} -400 -380 0 0 {name=p7 lab=DN}
C {devices/ipin.sym} -400 -350 0 0 {name=p8 lab=DN_B}
C {devices/ipin.sym} -400 -320 0 0 {name=p9 lab=PBU}
C {devices/ipin.sym} -400 -290 0 0 {name=p10 lab=PBD}
C {devices/ipin.sym} -400 -260 0 0 {name=p11 lab=NBU}
C {devices/ipin.sym} -400 -230 0 0 {name=p12 lab=NBD}
T {UP SOURCE AND SINK} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MSOURCE_UP
W=1
L=0.5
nf=1
mult=220
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l1 sig_type=std_logic lab=SOURCE_UP}
C {devices/lab_pin.sym} -20 -480 2 0 {name=l2 sig_type=std_logic lab=PBU}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {220 units of the PBU diode} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=MSWITCH_SOURCE_UP
W=10
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 -360 2 0 {name=l6 sig_type=std_logic lab=UP_B}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l7 sig_type=std_logic lab=SOURCE_UP}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {wide for the body effect at OUT 0.75 V} 40 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=MSWITCH_SINK_UP
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l9 sig_type=std_logic lab=SINK_UP}
C {devices/lab_pin.sym} -20 -220 2 0 {name=l10 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l11 sig_type=std_logic lab=MILLER}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {X stays near mid-rail} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MSINK_UP
W=0.5
L=0.5
nf=1
mult=80
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -100 2 0 {name=l14 sig_type=std_logic lab=NBU}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l15 sig_type=std_logic lab=SINK_UP}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {80 units of the NBU diode} 40 -80 0 0 0.2 0.2 {}
T {DN SOURCE AND SINK} 400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -480 0 0 {name=MSOURCE_DN
W=1
L=0.5
nf=1
mult=90
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l17 sig_type=std_logic lab=SOURCE_DN}
C {devices/lab_pin.sym} 380 -480 2 0 {name=l18 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 420 -510 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {90 units of the PBD diode} 440 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -360 0 0 {name=MSWITCH_SOURCE_DN
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l21 sig_type=std_logic lab=MILLER}
C {devices/lab_pin.sym} 380 -360 2 0 {name=l22 sig_type=std_logic lab=DN_B}
C {devices/lab_pin.sym} 420 -390 0 0 {name=l23 sig_type=std_logic lab=SOURCE_DN}
C {devices/lab_pin.sym} 420 -360 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {X stays near mid-rail} 440 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -220 0 0 {name=MSWITCH_SINK_DN
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -190 0 0 {name=l25 sig_type=std_logic lab=SINK_DN}
C {devices/lab_pin.sym} 380 -220 2 0 {name=l26 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {low drop near OUT 0.25 V} 440 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MSINK_DN
W=0.5
L=0.5
nf=1
mult=250
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -100 2 0 {name=l30 sig_type=std_logic lab=NBD}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l31 sig_type=std_logic lab=SINK_DN}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {250 units of the NBD diode} 440 -80 0 0 0.2 0.2 {}
T {BIAS DECOUPLING} 800 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -480 0 0 {name=MDECAP_PBU
W=32
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -480 2 0 {name=l34 sig_type=std_logic lab=PBU}
C {devices/lab_pin.sym} 820 -510 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {about 0.5 pF, lvt stays inverted} 840 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -360 0 0 {name=MDECAP_PBD
W=32
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -360 2 0 {name=l38 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 820 -390 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -360 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {about 0.5 pF, lvt stays inverted} 840 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -220 0 0 {name=MDECAP_NBU
W=40
L=2
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -190 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -220 2 0 {name=l42 sig_type=std_logic lab=NBU}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {about 0.5 pF, lvt stays inverted} 840 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=MDECAP_NBD
W=40
L=2
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -100 2 0 {name=l46 sig_type=std_logic lab=NBD}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {about 0.5 pF, lvt stays inverted} 840 -80 0 0 0.2 0.2 {}
T {KICK CANCELLATION} 1200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -480 0 0 {name=CCANCEL_PBU model=cap_mim_m3_1 W=2.75 L=2.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -510 0 0 {name=l49 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 1200 -450 0 0 {name=l50 sig_type=std_logic lab=PBU}
T {UP rise offsets 70% of the PBU kick} 1240 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -360 0 0 {name=CCANCEL_PBD model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -390 0 0 {name=l51 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l52 sig_type=std_logic lab=PBD}
T {DN rise offsets the PBD kick, 2 um is the drawn minimum} 1240 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -220 0 0 {name=CCANCEL_NBU model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -250 0 0 {name=l53 sig_type=std_logic lab=UP_B}
C {devices/lab_pin.sym} 1200 -190 0 0 {name=l54 sig_type=std_logic lab=NBU}
T {UP_B fall offsets the NBU kick, 2 um is the drawn minimum} 1240 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=CCANCEL_NBD model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=l55 sig_type=std_logic lab=DN_B}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l56 sig_type=std_logic lab=NBD}
T {DN_B fall offsets the NBD kick, 2 um is the drawn minimum} 1240 -80 0 0 0.2 0.2 {}
