v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=PD}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=PDB}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=PTAIL}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=PLOAD2}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=PDET}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=PTRIM}
C {devices/opin.sym} -400 -240 0 0 {name=p10 lab=PBU}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=PBD}
C {devices/opin.sym} -400 -160 0 0 {name=p12 lab=NBU}
C {devices/opin.sym} -400 -120 0 0 {name=p13 lab=NBD}
C {devices/opin.sym} -400 -80 0 0 {name=p14 lab=PFOLD}
C {devices/opin.sym} -400 -40 0 0 {name=p15 lab=NCAS}
T {REFERENCE} -260 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MN_REF
W=10
L=2
nf=10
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
C {devices/lab_pin.sym} -180 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -180 30 0 1 {name=l3 sig_type=std_logic lab=REF_FOOT}
C {devices/lab_pin.sym} -180 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {10 uA, ten sink units} -140 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 150 0 0 {name=MN_REF_FOOT
W=10
L=0.5
nf=10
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
C {devices/lab_pin.sym} -180 120 0 1 {name=l5 sig_type=std_logic lab=REF_FOOT}
C {devices/lab_pin.sym} -220 150 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 180 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {matches the leg feet} -140 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 350 0 0 {name=MP_PD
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 380 0 1 {name=l9 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} -220 350 0 0 {name=l10 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -180 320 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 350 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {logic inverter} -140 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 500 0 0 {name=MN_PD
W=1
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
C {devices/lab_pin.sym} -180 470 0 1 {name=l13 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} -220 500 0 0 {name=l14 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -180 530 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 500 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {logic inverter} -140 525 0 0 0.2 0.2 {}
T {WAKE TIMER} -260 630 0 0 0.4 0.4 {}
T {WAKE LOGIC} 90 1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 750 0 0 {name=MP_TIMER
W=1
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
C {devices/lab_pin.sym} -180 780 0 1 {name=l17 sig_type=std_logic lab=TIMER}
C {devices/lab_pin.sym} -220 750 0 0 {name=l18 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} -180 720 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 750 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {precharge in power-down} -140 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 900 0 0 {name=MN_TIMER
W=1
L=2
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
C {devices/lab_pin.sym} -180 870 0 1 {name=l21 sig_type=std_logic lab=TIMER}
C {devices/lab_pin.sym} -220 900 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -180 930 0 1 {name=l23 sig_type=std_logic lab=TIMER_FOOT}
C {devices/lab_pin.sym} -180 900 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {1 uA ramp} -140 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1050 0 0 {name=MN_TIMER_FOOT
W=1
L=0.5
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
C {devices/lab_pin.sym} -180 1020 0 1 {name=l25 sig_type=std_logic lab=TIMER_FOOT}
C {devices/lab_pin.sym} -220 1050 0 0 {name=l26 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} -180 1080 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 1050 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {leg foot} -140 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1200 0 0 {name=MC_TIMER
W=4
L=2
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
C {devices/lab_pin.sym} -180 1170 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 1200 0 0 {name=l30 sig_type=std_logic lab=TIMER}
C {devices/lab_pin.sym} -180 1230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 1200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {about 70 ns of wake pulse} -140 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 1200 0 0 {name=MP_NAND_A
W=1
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
C {devices/lab_pin.sym} 170 1230 0 1 {name=l33 sig_type=std_logic lab=WAKEB}
C {devices/lab_pin.sym} 130 1200 0 0 {name=l34 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 170 1170 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 170 1200 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {logic} 210 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MP_NAND_B
W=1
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
C {devices/lab_pin.sym} 420 1230 0 1 {name=l37 sig_type=std_logic lab=WAKEB}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l38 sig_type=std_logic lab=TIMER}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {logic} 460 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 1350 0 0 {name=MN_NAND_A
W=1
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
C {devices/lab_pin.sym} 170 1320 0 1 {name=l41 sig_type=std_logic lab=WAKEB}
C {devices/lab_pin.sym} 130 1350 0 0 {name=l42 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 170 1380 0 1 {name=l43 sig_type=std_logic lab=NAND_MID}
C {devices/lab_pin.sym} 170 1350 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {logic} 210 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 1500 0 0 {name=MN_NAND_B
W=1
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
C {devices/lab_pin.sym} 170 1470 0 1 {name=l45 sig_type=std_logic lab=NAND_MID}
C {devices/lab_pin.sym} 130 1500 0 0 {name=l46 sig_type=std_logic lab=TIMER}
C {devices/lab_pin.sym} 170 1530 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 1500 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {logic} 210 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1350 0 0 {name=MP_WAKE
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1380 0 1 {name=l49 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l50 sig_type=std_logic lab=WAKEB}
C {devices/lab_pin.sym} 420 1320 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {drives eight boost feet} 460 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MN_WAKE
W=1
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
C {devices/lab_pin.sym} 420 1470 0 1 {name=l53 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l54 sig_type=std_logic lab=WAKEB}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {logic} 460 1525 0 0 0.2 0.2 {}
T {PTAIL} 380 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP_PTAIL
W=3.33
L=1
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
C {devices/lab_pin.sym} 420 30 0 1 {name=l57 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l58 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {0.3 uA/um, L 1 as the tail} 460 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=MP_PTAIL_OFF
W=0.5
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
C {devices/lab_pin.sym} 420 180 0 1 {name=l61 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 380 150 0 0 {name=l62 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 420 120 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 150 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {pull-up} 460 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN_PTAIL
W=1
L=2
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
C {devices/lab_pin.sym} 420 270 0 1 {name=l65 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 380 300 0 0 {name=l66 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 420 330 0 1 {name=l67 sig_type=std_logic lab=PTAIL_FOOT}
C {devices/lab_pin.sym} 420 300 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {1 uA sink unit} 460 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MN_PTAIL_FOOT
W=1
L=0.5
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
C {devices/lab_pin.sym} 420 420 0 1 {name=l69 sig_type=std_logic lab=PTAIL_FOOT}
C {devices/lab_pin.sym} 380 450 0 0 {name=l70 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 420 480 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 450 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {leg foot} 460 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN_PTAIL_BOOST
W=1
L=0.5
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
C {devices/lab_pin.sym} 420 570 0 1 {name=l73 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 380 600 0 0 {name=l74 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 420 630 0 1 {name=l75 sig_type=std_logic lab=PTAIL_BOOST}
C {devices/lab_pin.sym} 420 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {wake slew, lands as the pulse ends} 460 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MN_PTAIL_WAKE
W=1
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
C {devices/lab_pin.sym} 420 720 0 1 {name=l77 sig_type=std_logic lab=PTAIL_BOOST}
C {devices/lab_pin.sym} 380 750 0 0 {name=l78 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 420 780 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 750 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {boost foot} 460 775 0 0 0.2 0.2 {}
T {PLOAD2} 700 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP_PLOAD2
W=3.33
L=1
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
C {devices/lab_pin.sym} 740 30 0 1 {name=l81 sig_type=std_logic lab=PLOAD2}
C {devices/lab_pin.sym} 700 0 0 0 {name=l82 sig_type=std_logic lab=PLOAD2}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {0.3 uA/um, L 1 as the load} 780 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 150 0 0 {name=MP_PLOAD2_OFF
W=0.5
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
C {devices/lab_pin.sym} 740 180 0 1 {name=l85 sig_type=std_logic lab=PLOAD2}
C {devices/lab_pin.sym} 700 150 0 0 {name=l86 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 740 120 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 150 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {pull-up} 780 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=MN_PLOAD2
W=1
L=2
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
C {devices/lab_pin.sym} 740 270 0 1 {name=l89 sig_type=std_logic lab=PLOAD2}
C {devices/lab_pin.sym} 700 300 0 0 {name=l90 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 740 330 0 1 {name=l91 sig_type=std_logic lab=PLOAD2_FOOT}
C {devices/lab_pin.sym} 740 300 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {1 uA sink unit} 780 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 450 0 0 {name=MN_PLOAD2_FOOT
W=1
L=0.5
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
C {devices/lab_pin.sym} 740 420 0 1 {name=l93 sig_type=std_logic lab=PLOAD2_FOOT}
C {devices/lab_pin.sym} 700 450 0 0 {name=l94 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 740 480 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 450 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {leg foot} 780 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MN_PLOAD2_BOOST
W=3.2
L=0.5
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
C {devices/lab_pin.sym} 740 570 0 1 {name=l97 sig_type=std_logic lab=PLOAD2}
C {devices/lab_pin.sym} 700 600 0 0 {name=l98 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 740 630 0 1 {name=l99 sig_type=std_logic lab=PLOAD2_BOOST}
C {devices/lab_pin.sym} 740 600 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {wake slew, lands as the pulse ends} 780 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 750 0 0 {name=MN_PLOAD2_WAKE
W=3.2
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
C {devices/lab_pin.sym} 740 720 0 1 {name=l101 sig_type=std_logic lab=PLOAD2_BOOST}
C {devices/lab_pin.sym} 700 750 0 0 {name=l102 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 740 780 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 750 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {boost foot} 780 775 0 0 0.2 0.2 {}
T {PDET} 1020 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MP_PDET
W=3.33
L=1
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
C {devices/lab_pin.sym} 1060 30 0 1 {name=l105 sig_type=std_logic lab=PDET}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l106 sig_type=std_logic lab=PDET}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {0.3 uA/um, L 1 as the detector} 1100 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 150 0 0 {name=MP_PDET_OFF
W=0.5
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
C {devices/lab_pin.sym} 1060 180 0 1 {name=l109 sig_type=std_logic lab=PDET}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l110 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {pull-up} 1100 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 0 {name=MN_PDET
W=1
L=2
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
C {devices/lab_pin.sym} 1060 270 0 1 {name=l113 sig_type=std_logic lab=PDET}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l114 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l115 sig_type=std_logic lab=PDET_FOOT}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {1 uA sink unit} 1100 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 450 0 0 {name=MN_PDET_FOOT
W=1
L=0.5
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
C {devices/lab_pin.sym} 1060 420 0 1 {name=l117 sig_type=std_logic lab=PDET_FOOT}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l118 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {leg foot} 1100 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MN_PDET_BOOST
W=1
L=0.5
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
C {devices/lab_pin.sym} 1060 570 0 1 {name=l121 sig_type=std_logic lab=PDET}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l122 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l123 sig_type=std_logic lab=PDET_BOOST}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {wake slew, lands as the pulse ends} 1100 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 750 0 0 {name=MN_PDET_WAKE
W=1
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
C {devices/lab_pin.sym} 1060 720 0 1 {name=l125 sig_type=std_logic lab=PDET_BOOST}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l126 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {boost foot} 1100 775 0 0 0.2 0.2 {}
T {PTRIM} 1340 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=MP_PTRIM
W=18.5
L=4
nf=37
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
C {devices/lab_pin.sym} 1380 30 0 1 {name=l129 sig_type=std_logic lab=PTRIM}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l130 sig_type=std_logic lab=PTRIM}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {37 trim units of 27 nA} 1420 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 150 0 0 {name=MP_PTRIM_OFF
W=0.5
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
C {devices/lab_pin.sym} 1380 180 0 1 {name=l133 sig_type=std_logic lab=PTRIM}
C {devices/lab_pin.sym} 1340 150 0 0 {name=l134 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1380 120 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 150 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {pull-up} 1420 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 300 0 0 {name=MN_PTRIM
W=1
L=2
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
C {devices/lab_pin.sym} 1380 270 0 1 {name=l137 sig_type=std_logic lab=PTRIM}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l138 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1380 330 0 1 {name=l139 sig_type=std_logic lab=PTRIM_FOOT}
C {devices/lab_pin.sym} 1380 300 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {1 uA sink unit} 1420 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 450 0 0 {name=MN_PTRIM_FOOT
W=1
L=0.5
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
C {devices/lab_pin.sym} 1380 420 0 1 {name=l141 sig_type=std_logic lab=PTRIM_FOOT}
C {devices/lab_pin.sym} 1340 450 0 0 {name=l142 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1380 480 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 450 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {leg foot} 1420 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 600 0 0 {name=MN_PTRIM_BOOST
W=2.8
L=0.5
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
C {devices/lab_pin.sym} 1380 570 0 1 {name=l145 sig_type=std_logic lab=PTRIM}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l146 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1380 630 0 1 {name=l147 sig_type=std_logic lab=PTRIM_BOOST}
C {devices/lab_pin.sym} 1380 600 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {wake slew, lands as the pulse ends} 1420 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 750 0 0 {name=MN_PTRIM_WAKE
W=2.8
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
C {devices/lab_pin.sym} 1380 720 0 1 {name=l149 sig_type=std_logic lab=PTRIM_BOOST}
C {devices/lab_pin.sym} 1340 750 0 0 {name=l150 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 1380 780 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {boost foot} 1420 775 0 0 0.2 0.2 {}
T {PBU} 1660 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MP_PBU
W=1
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
C {devices/lab_pin.sym} 1700 30 0 1 {name=l153 sig_type=std_logic lab=PBU}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l154 sig_type=std_logic lab=PBU}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {1 uA/um, L 0.5 as the boost} 1740 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 150 0 0 {name=MP_PBU_OFF
W=0.5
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
C {devices/lab_pin.sym} 1700 180 0 1 {name=l157 sig_type=std_logic lab=PBU}
C {devices/lab_pin.sym} 1660 150 0 0 {name=l158 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1700 120 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 150 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {pull-up} 1740 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=MN_PBU
W=1
L=2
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
C {devices/lab_pin.sym} 1700 270 0 1 {name=l161 sig_type=std_logic lab=PBU}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l162 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l163 sig_type=std_logic lab=PBU_FOOT}
C {devices/lab_pin.sym} 1700 300 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {1 uA sink unit} 1740 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 450 0 0 {name=MN_PBU_FOOT
W=1
L=0.5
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
C {devices/lab_pin.sym} 1700 420 0 1 {name=l165 sig_type=std_logic lab=PBU_FOOT}
C {devices/lab_pin.sym} 1660 450 0 0 {name=l166 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {leg foot} 1740 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=MN_PBU_BOOST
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l169 sig_type=std_logic lab=PBU}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l170 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l171 sig_type=std_logic lab=PBU_BOOST}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {wake slew, lands as the pulse ends} 1740 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 750 0 0 {name=MN_PBU_WAKE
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
C {devices/lab_pin.sym} 1700 720 0 1 {name=l173 sig_type=std_logic lab=PBU_BOOST}
C {devices/lab_pin.sym} 1660 750 0 0 {name=l174 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 1700 780 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {boost foot} 1740 775 0 0 0.2 0.2 {}
T {PBD} 1980 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP_PBD
W=1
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
C {devices/lab_pin.sym} 2020 30 0 1 {name=l177 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l178 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {1 uA/um, L 0.5 as the boost} 2060 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 150 0 0 {name=MP_PBD_OFF
W=0.5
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
C {devices/lab_pin.sym} 2020 180 0 1 {name=l181 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l182 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {pull-up} 2060 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN_PBD
W=1
L=2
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
C {devices/lab_pin.sym} 2020 270 0 1 {name=l185 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l186 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l187 sig_type=std_logic lab=PBD_FOOT}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {1 uA sink unit} 2060 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=MN_PBD_FOOT
W=1
L=0.5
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
C {devices/lab_pin.sym} 2020 420 0 1 {name=l189 sig_type=std_logic lab=PBD_FOOT}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l190 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {leg foot} 2060 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MN_PBD_BOOST
W=1
L=0.5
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
C {devices/lab_pin.sym} 2020 570 0 1 {name=l193 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l194 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l195 sig_type=std_logic lab=PBD_BOOST}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {wake slew, lands as the pulse ends} 2060 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=MN_PBD_WAKE
W=1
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
C {devices/lab_pin.sym} 2020 720 0 1 {name=l197 sig_type=std_logic lab=PBD_BOOST}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l198 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {boost foot} 2060 775 0 0 0.2 0.2 {}
T {FEED} 2300 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 0 0 0 {name=MP_FEED
W=1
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
C {devices/lab_pin.sym} 2340 30 0 1 {name=l201 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 2300 0 0 0 {name=l202 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 2340 -30 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2340 0 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {feeds NBU and NBD} 2380 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 150 0 0 {name=MP_FEED_OFF
W=0.5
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
C {devices/lab_pin.sym} 2340 180 0 1 {name=l205 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 2300 150 0 0 {name=l206 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2340 120 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2340 150 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {pull-up} 2380 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 300 0 0 {name=MN_FEED
W=1
L=2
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
C {devices/lab_pin.sym} 2340 270 0 1 {name=l209 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 2300 300 0 0 {name=l210 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2340 330 0 1 {name=l211 sig_type=std_logic lab=FEED_FOOT}
C {devices/lab_pin.sym} 2340 300 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {1 uA sink unit} 2380 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 450 0 0 {name=MN_FEED_FOOT
W=1
L=0.5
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
C {devices/lab_pin.sym} 2340 420 0 1 {name=l213 sig_type=std_logic lab=FEED_FOOT}
C {devices/lab_pin.sym} 2300 450 0 0 {name=l214 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2340 480 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 450 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {leg foot} 2380 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 600 0 0 {name=MN_FEED_BOOST
W=1
L=0.5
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
C {devices/lab_pin.sym} 2340 570 0 1 {name=l217 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 2300 600 0 0 {name=l218 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2340 630 0 1 {name=l219 sig_type=std_logic lab=FEED_BOOST}
C {devices/lab_pin.sym} 2340 600 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {wake slew, lands as the pulse ends} 2380 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 750 0 0 {name=MN_FEED_WAKE
W=1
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
C {devices/lab_pin.sym} 2340 720 0 1 {name=l221 sig_type=std_logic lab=FEED_BOOST}
C {devices/lab_pin.sym} 2300 750 0 0 {name=l222 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 2340 780 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 750 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {boost foot} 2380 775 0 0 0.2 0.2 {}
T {NBU} 2620 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 0 0 0 {name=MP_NBU
W=1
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
C {devices/lab_pin.sym} 2660 30 0 1 {name=l225 sig_type=std_logic lab=NBU}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l226 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 2660 -30 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2660 0 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {copy of FEED} 2700 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 150 0 0 {name=MN_NBU
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 2660 120 0 1 {name=l229 sig_type=std_logic lab=NBU}
C {devices/lab_pin.sym} 2620 150 0 0 {name=l230 sig_type=std_logic lab=NBU}
C {devices/lab_pin.sym} 2660 180 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2660 150 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {2 uA/um, L 0.5 as the boost} 2700 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 300 0 0 {name=MN_NBU_OFF
W=0.5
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
C {devices/lab_pin.sym} 2660 270 0 1 {name=l233 sig_type=std_logic lab=NBU}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l234 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2660 330 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2660 300 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {pull-down} 2700 325 0 0 0.2 0.2 {}
T {NBD} 2940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 0 0 0 {name=MP_NBD
W=1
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
C {devices/lab_pin.sym} 2980 30 0 1 {name=l237 sig_type=std_logic lab=NBD}
C {devices/lab_pin.sym} 2940 0 0 0 {name=l238 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 2980 -30 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2980 0 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {copy of FEED} 3020 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 150 0 0 {name=MN_NBD
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 2980 120 0 1 {name=l241 sig_type=std_logic lab=NBD}
C {devices/lab_pin.sym} 2940 150 0 0 {name=l242 sig_type=std_logic lab=NBD}
C {devices/lab_pin.sym} 2980 180 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2980 150 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {2 uA/um, L 0.5 as the boost} 3020 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 300 0 0 {name=MN_NBD_OFF
W=0.5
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
C {devices/lab_pin.sym} 2980 270 0 1 {name=l245 sig_type=std_logic lab=NBD}
C {devices/lab_pin.sym} 2940 300 0 0 {name=l246 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2980 330 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2980 300 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {pull-down} 3020 325 0 0 0.2 0.2 {}
T {PFOLD} 3560 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3580 0 0 0 {name=MP_PFOLD
W=1
L=2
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
C {devices/lab_pin.sym} 3600 30 0 1 {name=lf57 sig_type=std_logic lab=PFOLD}
C {devices/lab_pin.sym} 3560 0 0 0 {name=lf58 sig_type=std_logic lab=PFOLD}
C {devices/lab_pin.sym} 3600 -30 0 1 {name=lf59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3600 0 0 1 {name=lf60 sig_type=std_logic lab=VDD}
T {unit of the fold sources, low density for matching} 3640 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3580 150 0 0 {name=MP_PFOLD_OFF
W=0.5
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
C {devices/lab_pin.sym} 3600 180 0 1 {name=lf61 sig_type=std_logic lab=PFOLD}
C {devices/lab_pin.sym} 3560 150 0 0 {name=lf62 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 3600 120 0 1 {name=lf63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3600 150 0 1 {name=lf64 sig_type=std_logic lab=VDD}
T {pull-up} 3640 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 300 0 0 {name=MN_PFOLD
W=1
L=2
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
C {devices/lab_pin.sym} 3600 270 0 1 {name=lf65 sig_type=std_logic lab=PFOLD}
C {devices/lab_pin.sym} 3560 300 0 0 {name=lf66 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 3600 330 0 1 {name=lf67 sig_type=std_logic lab=PFOLD_FOOT}
C {devices/lab_pin.sym} 3600 300 0 1 {name=lf68 sig_type=std_logic lab=VSS}
T {1 uA sink unit} 3640 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 450 0 0 {name=MN_PFOLD_FOOT
W=1
L=0.5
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
C {devices/lab_pin.sym} 3600 420 0 1 {name=lf69 sig_type=std_logic lab=PFOLD_FOOT}
C {devices/lab_pin.sym} 3560 450 0 0 {name=lf70 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 3600 480 0 1 {name=lf71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3600 450 0 1 {name=lf72 sig_type=std_logic lab=VSS}
T {leg foot} 3640 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 600 0 0 {name=MN_PFOLD_BOOST
W=1
L=0.5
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
C {devices/lab_pin.sym} 3600 570 0 1 {name=lf73 sig_type=std_logic lab=PFOLD}
C {devices/lab_pin.sym} 3560 600 0 0 {name=lf74 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 3600 630 0 1 {name=lf75 sig_type=std_logic lab=PFOLD_BOOST}
C {devices/lab_pin.sym} 3600 600 0 1 {name=lf76 sig_type=std_logic lab=VSS}
T {wake slew, lands as the pulse ends} 3640 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 750 0 0 {name=MN_PFOLD_WAKE
W=1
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
C {devices/lab_pin.sym} 3600 720 0 1 {name=lf77 sig_type=std_logic lab=PFOLD_BOOST}
C {devices/lab_pin.sym} 3560 750 0 0 {name=lf78 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 3600 780 0 1 {name=lf79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3600 750 0 1 {name=lf80 sig_type=std_logic lab=VSS}
T {boost foot} 3640 775 0 0 0.2 0.2 {}
T {NCAS} 3900 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3920 0 0 0 {name=MP_NCAS
W=1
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
C {devices/lab_pin.sym} 3940 30 0 1 {name=lc225 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 3900 0 0 0 {name=lc226 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 3940 -30 0 1 {name=lc227 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3940 0 0 1 {name=lc228 sig_type=std_logic lab=VDD}
T {copy of FEED} 3980 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3920 150 0 0 {name=MN_NCAS
W=0.5
L=10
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
C {devices/lab_pin.sym} 3940 120 0 1 {name=lc229 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 3900 150 0 0 {name=lc230 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 3940 180 0 1 {name=lc231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3940 150 0 1 {name=lc232 sig_type=std_logic lab=VSS}
T {long diode, cascode sources near 0.25 V} 3980 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3920 300 0 0 {name=MN_NCAS_OFF
W=0.5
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
C {devices/lab_pin.sym} 3940 270 0 1 {name=lc233 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 3900 300 0 0 {name=lc234 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 3940 330 0 1 {name=lc235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3940 300 0 1 {name=lc236 sig_type=std_logic lab=VSS}
T {cascodes off in power-down} 3980 325 0 0 0.2 0.2 {}
T {WIRE LOADS} -260 1660 0 0 0.3 0.3 {}
T {estimated from the floorplan, about 0.1 fF/um; removed once the block is drawn} -260 1680 0 0 0.2 0.2 {}
C {devices/code_shown.sym} -260 1700 0 0 {name=WIRE_LOADS only_toplevel=false value="CW_IBIAS IBIAS VSS 10f
CW_WAKE WAKE VSS 10f
CW_WAKEB WAKEB VSS 2f
CW_TIMER TIMER VSS 2f
CW_TIMER_FOOT TIMER_FOOT VSS 1f
CW_NAND_MID NAND_MID VSS 1f
CW_REF_FOOT REF_FOOT VSS 1f
CW_PTAIL_FOOT PTAIL_FOOT VSS 1f
CW_PTAIL_BOOST PTAIL_BOOST VSS 1f
CW_PLOAD2_FOOT PLOAD2_FOOT VSS 1f
CW_PLOAD2_BOOST PLOAD2_BOOST VSS 1f
CW_PDET_FOOT PDET_FOOT VSS 1f
CW_PDET_BOOST PDET_BOOST VSS 1f
CW_PTRIM_FOOT PTRIM_FOOT VSS 1f
CW_PTRIM_BOOST PTRIM_BOOST VSS 1f
CW_PBU_FOOT PBU_FOOT VSS 1f
CW_PBU_BOOST PBU_BOOST VSS 1f
CW_PBD_FOOT PBD_FOOT VSS 1f
CW_PBD_BOOST PBD_BOOST VSS 1f
CW_FEED_FOOT FEED_FOOT VSS 1f
CW_FEED_BOOST FEED_BOOST VSS 1f
CW_PFOLD_FOOT PFOLD_FOOT VSS 1f
CW_PFOLD_BOOST PFOLD_BOOST VSS 1f
CW_FEED FEED VSS 6f"}
