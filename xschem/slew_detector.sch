v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SLEW DETECTOR} -400 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -390 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 -360 0 0 {name=p5 lab=PDET}
C {devices/ipin.sym} -400 -330 0 0 {name=p6 lab=PD}
C {devices/opin.sym} -400 -300 0 0 {name=p7 lab=FIRE}
C {devices/opin.sym} -400 -270 0 0 {name=p8 lab=FIRE_B}
T {ASYMMETRIC PAIR} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MTAIL
W=19.98
L=1
nf=6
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
C {devices/lab_pin.sym} 20 -450 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 -480 2 0 {name=l10 sig_type=std_logic lab=PDET}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {6 uA, 6 fingers of the PDET diode} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -360 0 0 {name=MINP
W=30
L=0.35
nf=2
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
C {devices/lab_pin.sym} -80 -330 0 0 {name=l13 sig_type=std_logic lab=MIRP}
C {devices/lab_pin.sym} -120 -360 2 0 {name=l14 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -80 -390 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -80 -360 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {short L, low Vth side, 10.5 um2} -60 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -360 0 0 {name=MINN
W=19.5
L=0.52
nf=2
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
C {devices/lab_pin.sym} 180 -330 0 0 {name=l17 sig_type=std_logic lab=MIRN}
C {devices/lab_pin.sym} 140 -360 2 0 {name=l18 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 180 -390 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {L 0.52 sets Vsw, 10.1 um2} 200 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -220 0 0 {name=MDIODEP
W=3
L=0.25
nf=1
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
C {devices/lab_pin.sym} -80 -250 0 0 {name=l21 sig_type=std_logic lab=MIRP}
C {devices/lab_pin.sym} -120 -220 2 0 {name=l22 sig_type=std_logic lab=MIRP}
C {devices/lab_pin.sym} -80 -190 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 -220 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {lvt and W 3 for pair headroom at 0.25 V, L 0.25 keeps the gate area} -60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 -220 0 0 {name=MDIODEN
W=4
L=0.25
nf=1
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
C {devices/lab_pin.sym} 180 -250 0 0 {name=l25 sig_type=std_logic lab=MIRN}
C {devices/lab_pin.sym} 140 -220 2 0 {name=l26 sig_type=std_logic lab=MIRN}
C {devices/lab_pin.sym} 180 -190 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {lvt unit of the INN mirror} 200 -200 0 0 0.2 0.2 {}
T {CURRENT COMPARISON} 420 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -480 0 0 {name=MPDIODE
W=2
L=0.5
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
C {devices/lab_pin.sym} 440 -450 0 0 {name=l29 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 400 -480 2 0 {name=l30 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 440 -510 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -480 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {small gate for a fast pole} 460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -480 0 0 {name=MPULL
W=4
L=0.5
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
C {devices/lab_pin.sym} 640 -450 0 0 {name=l33 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 600 -480 2 0 {name=l34 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 640 -510 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -480 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {twice the INN current into Z} 660 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -360 0 0 {name=MTURN
W=4
L=0.25
nf=1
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
C {devices/lab_pin.sym} 440 -390 0 0 {name=l37 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 400 -360 2 0 {name=l38 sig_type=std_logic lab=MIRN}
C {devices/lab_pin.sym} 440 -330 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -360 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {copies the INN current} 460 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -360 0 0 {name=MSINK
W=6
L=0.25
nf=2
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
C {devices/lab_pin.sym} 640 -390 0 0 {name=l41 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 600 -360 2 0 {name=l42 sig_type=std_logic lab=MIRP}
C {devices/lab_pin.sym} 640 -330 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -360 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {twice the INP current out of Z} 660 -340 0 0 0.2 0.2 {}
T {POWER DOWN} 420 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -80 0 0 {name=MPDTAIL
W=0.42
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
C {devices/lab_pin.sym} 440 -110 0 0 {name=l45 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 400 -80 2 0 {name=l46 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 440 -50 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -80 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {minimum, holds TAIL} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -80 0 0 {name=MPDZ
W=0.42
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
C {devices/lab_pin.sym} 640 -110 0 0 {name=l49 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 600 -80 2 0 {name=l50 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 640 -50 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -80 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {holds FIRE low, small junction on Z} 660 -60 0 0 0.2 0.2 {}
T {OUTPUT INVERTERS} 700 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -480 0 0 {name=MINV1P
W=1.68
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
C {devices/lab_pin.sym} 720 -450 0 0 {name=l53 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 680 -480 2 0 {name=l54 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 720 -510 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {raised trip point on Z} 740 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -360 0 0 {name=MINV1N
W=0.42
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
C {devices/lab_pin.sym} 720 -390 0 0 {name=l57 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 680 -360 2 0 {name=l58 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -360 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {light load on Z} 740 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -480 0 0 {name=MFIREP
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
C {devices/lab_pin.sym} 920 -450 0 0 {name=l61 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 880 -480 2 0 {name=l62 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 920 -510 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {drives two switch gates} 940 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -360 0 0 {name=MFIREN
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
C {devices/lab_pin.sym} 920 -390 0 0 {name=l65 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 880 -360 2 0 {name=l66 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -360 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {drives two switch gates} 940 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -480 0 0 {name=MINV2P
W=0.84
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
C {devices/lab_pin.sym} 1120 -450 0 0 {name=l69 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1080 -480 2 0 {name=l70 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1120 -510 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -480 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {minimum} 1140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -360 0 0 {name=MINV2N
W=0.42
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
C {devices/lab_pin.sym} 1120 -390 0 0 {name=l73 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1080 -360 2 0 {name=l74 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -360 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {minimum} 1140 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -480 0 0 {name=MFIREBP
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
C {devices/lab_pin.sym} 1320 -450 0 0 {name=l77 sig_type=std_logic lab=FIRE_B}
C {devices/lab_pin.sym} 1280 -480 2 0 {name=l78 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1320 -510 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -480 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {drives two switch gates} 1340 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -360 0 0 {name=MFIREBN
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
C {devices/lab_pin.sym} 1320 -390 0 0 {name=l81 sig_type=std_logic lab=FIRE_B}
C {devices/lab_pin.sym} 1280 -360 2 0 {name=l82 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -360 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {drives two switch gates} 1340 -340 0 0 0.2 0.2 {}
