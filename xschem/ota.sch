v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA} -400 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -390 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -360 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -400 -330 0 0 {name=p6 lab=X}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=SX}
C {devices/iopin.sym} -400 -270 0 0 {name=p8 lab=SD}
C {devices/iopin.sym} -300 -270 0 0 {name=p15 lab=MILLER}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=PTAIL}
C {devices/ipin.sym} -400 -210 0 0 {name=p10 lab=PFOLD}
C {devices/ipin.sym} -400 -180 0 0 {name=p11 lab=NCAS}
C {devices/ipin.sym} -400 -150 0 0 {name=p12 lab=PLOAD2}
C {devices/ipin.sym} -400 -120 0 0 {name=p13 lab=PD}
C {devices/ipin.sym} -400 -90 0 0 {name=p14 lab=PDB}
T {INPUT STAGE} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MTAIL
W=53.28
L=1
nf=16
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
C {devices/lab_pin.sym} 20 -510 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -480 2 0 {name=l2 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {16 uA, 16 fingers of the PTAIL diode} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -360 0 0 {name=MINP
W=100
L=0.35
nf=14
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
C {devices/lab_pin.sym} -80 -390 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -120 -360 2 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -80 -330 0 0 {name=l7 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} -80 -360 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {weak inversion sets GBW} -60 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -360 0 0 {name=MINN
W=100
L=0.35
nf=14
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
C {devices/lab_pin.sym} 180 -390 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 140 -360 2 0 {name=l10 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 180 -330 0 0 {name=l11 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {matches MINP} 200 -340 0 0 0.2 0.2 {}
T {FOLDED CASCODE} -100 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -120 0 0 {name=MFOLDX
W=8
L=2
nf=8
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
C {devices/lab_pin.sym} -80 -150 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 -120 2 0 {name=l14 sig_type=std_logic lab=PFOLD}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l15 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {8 uA, 8 units of the PFOLD diode} -60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -120 0 0 {name=MFOLDD
W=8
L=2
nf=8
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
C {devices/lab_pin.sym} 180 -150 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -120 2 0 {name=l18 sig_type=std_logic lab=PFOLD}
C {devices/lab_pin.sym} 180 -90 0 0 {name=l19 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {matches MFOLDX} 200 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 30 0 0 {name=MCASX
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 0 0 0 {name=l21 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -120 30 2 0 {name=l22 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} -80 60 0 0 {name=l23 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} -80 30 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {short L, small cap on SX} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 30 0 0 {name=MCASD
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 0 0 0 {name=l25 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 140 30 2 0 {name=l26 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 180 60 0 0 {name=l27 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 180 30 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {matches MCASX} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 180 0 0 {name=MMIRX
W=8
L=2
nf=4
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
C {devices/lab_pin.sym} -80 150 0 0 {name=l29 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} -120 180 2 0 {name=l30 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} -80 210 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 180 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {16 um2 for matching} -60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 180 0 0 {name=MMIRD
W=8
L=2
nf=4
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
C {devices/lab_pin.sym} 180 150 0 0 {name=l33 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 140 180 2 0 {name=l34 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 180 210 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 180 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {matches MMIRX, wide-swing: gate on G} 200 200 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 420 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -480 0 0 {name=MLOAD2
W=119.88
L=1
nf=36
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
C {devices/lab_pin.sym} 440 -510 0 0 {name=l37 sig_type=std_logic lab=LOAD_S}
C {devices/lab_pin.sym} 400 -480 2 0 {name=l38 sig_type=std_logic lab=PLOAD2}
C {devices/lab_pin.sym} 440 -450 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 440 -480 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {36 uA, 36 fingers of the PLOAD2 diode} 460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -360 0 0 {name=M2
W=180
L=1
nf=45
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
C {devices/lab_pin.sym} 440 -390 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 -360 2 0 {name=l42 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 440 -330 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -360 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {4 um fingers keep its row short, X idles near 0.55 V} 460 -340 0 0 0.2 0.2 {}
T {COMPENSATION} 760 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 760 -480 0 0 {name=RZ
W=1.41
L=13
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -510 0 0 {name=l45 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 760 -450 0 0 {name=l46 sig_type=std_logic lab=MILLER}
C {devices/lab_pin.sym} 740 -480 2 0 {name=l47 sig_type=std_logic lab=VSS}
T {about 3.3 kOhm: zero far enough out for 10 dB of gain margin with the switch open. W 1.41 is a drawn width of the kit} 800 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -360 0 0 {name=CC model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -390 0 0 {name=l48 sig_type=std_logic lab=MILLER}
C {devices/lab_pin.sym} 760 -330 0 0 {name=l49 sig_type=std_logic lab=OUT}
T {1.5 pF sets GBW and slew} 800 -340 0 0 0.2 0.2 {}
T {POWER DOWN} 420 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 30 0 0 {name=MPARK
W=0.42
L=15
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
C {devices/lab_pin.sym} 440 0 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 30 2 0 {name=l51 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 440 60 0 0 {name=l52 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 440 30 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {under 1 uA, parks X high. L 15, the L 20 bin fails at ss} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 180 0 0 {name=MGOFF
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
C {devices/lab_pin.sym} 440 150 0 0 {name=l54 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 400 180 2 0 {name=l55 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 440 210 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 180 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {holds the mirror off} 460 200 0 0 0.2 0.2 {}
T {LOAD LINE} 1100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -480 0 0 {name=MHEAD2
W=20
L=0.15
nf=4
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
C {devices/lab_pin.sym} 1140 -510 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -480 2 0 {name=l101 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1140 -450 0 0 {name=l102 sig_type=std_logic lab=LOAD_S}
C {devices/lab_pin.sym} 1140 -480 0 0 {name=l103 sig_type=std_logic lab=VDD}
T {cuts the load in power-down, so PLOAD2 can stay at its level. About 4 mV at 36 uA} 1160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -360 0 0 {name=MDECAP_PLOAD2
W=64
L=2
nf=8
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
C {devices/lab_pin.sym} 1140 -390 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -360 2 0 {name=l105 sig_type=std_logic lab=PLOAD2}
C {devices/lab_pin.sym} 1140 -330 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -360 0 0 {name=l107 sig_type=std_logic lab=VDD}
T {about 1 pF at the load's gate: OUT's swing through the load's Cgd moved PLOAD2 15 mV and left a 40 ns tail in VOUT} 1160 -340 0 0 0.2 0.2 {}
