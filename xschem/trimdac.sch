v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRIM DAC} -400 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -680 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -650 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -620 0 0 {name=p3 lab=TRIM5}
C {devices/ipin.sym} -400 -590 0 0 {name=p4 lab=TRIM4}
C {devices/ipin.sym} -400 -560 0 0 {name=p5 lab=TRIM3}
C {devices/ipin.sym} -400 -530 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -400 -500 0 0 {name=p7 lab=TRIM1}
C {devices/ipin.sym} -400 -470 0 0 {name=p8 lab=TRIM0}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=PTRIM}
C {devices/iopin.sym} -400 -410 0 0 {name=p10 lab=IX}
C {devices/iopin.sym} -400 -380 0 0 {name=p11 lab=IDL}
T {UNIT SOURCES} 0 -760 0 0 0.3 0.3 {}
T {STEERING SWITCHES} 0 -560 0 0 0.3 0.3 {}
T {CODE INVERTERS} 0 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -680 0 0 {name=MUNIT5
W=0.5
L=4
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l1 sig_type=std_logic lab=SRC5}
C {devices/lab_pin.sym} -20 -680 2 0 {name=l2 sig_type=std_logic lab=PTRIM}
C {devices/lab_pin.sym} 20 -710 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -680 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {32 units, W 0.5 L 4 as a PTRIM finger} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MSWX5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l5 sig_type=std_logic lab=IX}
C {devices/lab_pin.sym} -20 -480 2 0 {name=l6 sig_type=std_logic lab=TRIM5_B}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l7 sig_type=std_logic lab=SRC5}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {small drain on X, 0.6 V left on the units} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -330 0 0 {name=MSWD5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l9 sig_type=std_logic lab=IDL}
C {devices/lab_pin.sym} -20 -330 2 0 {name=l10 sig_type=std_logic lab=TRIM5}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l11 sig_type=std_logic lab=SRC5}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {small drain load on DL} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -130 0 0 {name=MINVP5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l13 sig_type=std_logic lab=TRIM5_B}
C {devices/lab_pin.sym} -20 -130 2 0 {name=l14 sig_type=std_logic lab=TRIM5}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {minimum, static code} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MINVN5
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
C {devices/lab_pin.sym} 20 50 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 20 2 0 {name=l18 sig_type=std_logic lab=TRIM5}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l19 sig_type=std_logic lab=TRIM5_B}
C {devices/lab_pin.sym} 20 20 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {minimum, static code} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -680 0 0 {name=MUNIT4
W=0.5
L=4
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l21 sig_type=std_logic lab=SRC4}
C {devices/lab_pin.sym} 380 -680 2 0 {name=l22 sig_type=std_logic lab=PTRIM}
C {devices/lab_pin.sym} 420 -710 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -680 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {16 units, W 0.5 L 4 as a PTRIM finger} 440 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -480 0 0 {name=MSWX4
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l25 sig_type=std_logic lab=IX}
C {devices/lab_pin.sym} 380 -480 2 0 {name=l26 sig_type=std_logic lab=TRIM4_B}
C {devices/lab_pin.sym} 420 -510 0 0 {name=l27 sig_type=std_logic lab=SRC4}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {small drain load on X} 440 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -330 0 0 {name=MSWD4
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l29 sig_type=std_logic lab=IDL}
C {devices/lab_pin.sym} 380 -330 2 0 {name=l30 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 420 -360 0 0 {name=l31 sig_type=std_logic lab=SRC4}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {small drain load on DL} 440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -130 0 0 {name=MINVP4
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l33 sig_type=std_logic lab=TRIM4_B}
C {devices/lab_pin.sym} 380 -130 2 0 {name=l34 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {minimum, static code} 440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 20 0 0 {name=MINVN4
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
C {devices/lab_pin.sym} 420 50 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 20 2 0 {name=l38 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l39 sig_type=std_logic lab=TRIM4_B}
C {devices/lab_pin.sym} 420 20 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {minimum, static code} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -680 0 0 {name=MUNIT3
W=0.5
L=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -650 0 0 {name=l41 sig_type=std_logic lab=SRC3}
C {devices/lab_pin.sym} 780 -680 2 0 {name=l42 sig_type=std_logic lab=PTRIM}
C {devices/lab_pin.sym} 820 -710 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -680 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {8 units, W 0.5 L 4 as a PTRIM finger} 840 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -480 0 0 {name=MSWX3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l45 sig_type=std_logic lab=IX}
C {devices/lab_pin.sym} 780 -480 2 0 {name=l46 sig_type=std_logic lab=TRIM3_B}
C {devices/lab_pin.sym} 820 -510 0 0 {name=l47 sig_type=std_logic lab=SRC3}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {small drain load on X} 840 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -330 0 0 {name=MSWD3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l49 sig_type=std_logic lab=IDL}
C {devices/lab_pin.sym} 780 -330 2 0 {name=l50 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 820 -360 0 0 {name=l51 sig_type=std_logic lab=SRC3}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {small drain load on DL} 840 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -130 0 0 {name=MINVP3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l53 sig_type=std_logic lab=TRIM3_B}
C {devices/lab_pin.sym} 780 -130 2 0 {name=l54 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {minimum, static code} 840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 20 0 0 {name=MINVN3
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
C {devices/lab_pin.sym} 820 50 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 20 2 0 {name=l58 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 820 -10 0 0 {name=l59 sig_type=std_logic lab=TRIM3_B}
C {devices/lab_pin.sym} 820 20 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {minimum, static code} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -680 0 0 {name=MUNIT2
W=0.5
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -650 0 0 {name=l61 sig_type=std_logic lab=SRC2}
C {devices/lab_pin.sym} 1180 -680 2 0 {name=l62 sig_type=std_logic lab=PTRIM}
C {devices/lab_pin.sym} 1220 -710 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -680 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {4 units, W 0.5 L 4 as a PTRIM finger} 1240 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -480 0 0 {name=MSWX2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l65 sig_type=std_logic lab=IX}
C {devices/lab_pin.sym} 1180 -480 2 0 {name=l66 sig_type=std_logic lab=TRIM2_B}
C {devices/lab_pin.sym} 1220 -510 0 0 {name=l67 sig_type=std_logic lab=SRC2}
C {devices/lab_pin.sym} 1220 -480 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {small drain load on X} 1240 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -330 0 0 {name=MSWD2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l69 sig_type=std_logic lab=IDL}
C {devices/lab_pin.sym} 1180 -330 2 0 {name=l70 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1220 -360 0 0 {name=l71 sig_type=std_logic lab=SRC2}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {small drain load on DL} 1240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -130 0 0 {name=MINVP2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l73 sig_type=std_logic lab=TRIM2_B}
C {devices/lab_pin.sym} 1180 -130 2 0 {name=l74 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1220 -160 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {minimum, static code} 1240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 20 0 0 {name=MINVN2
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
C {devices/lab_pin.sym} 1220 50 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 20 2 0 {name=l78 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l79 sig_type=std_logic lab=TRIM2_B}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {minimum, static code} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -680 0 0 {name=MUNIT1
W=0.5
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -650 0 0 {name=l81 sig_type=std_logic lab=SRC1}
C {devices/lab_pin.sym} 1580 -680 2 0 {name=l82 sig_type=std_logic lab=PTRIM}
C {devices/lab_pin.sym} 1620 -710 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -680 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {2 units, W 0.5 L 4 as a PTRIM finger} 1640 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -480 0 0 {name=MSWX1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -450 0 0 {name=l85 sig_type=std_logic lab=IX}
C {devices/lab_pin.sym} 1580 -480 2 0 {name=l86 sig_type=std_logic lab=TRIM1_B}
C {devices/lab_pin.sym} 1620 -510 0 0 {name=l87 sig_type=std_logic lab=SRC1}
C {devices/lab_pin.sym} 1620 -480 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {small drain load on X} 1640 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -330 0 0 {name=MSWD1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l89 sig_type=std_logic lab=IDL}
C {devices/lab_pin.sym} 1580 -330 2 0 {name=l90 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1620 -360 0 0 {name=l91 sig_type=std_logic lab=SRC1}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {small drain load on DL} 1640 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -130 0 0 {name=MINVP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l93 sig_type=std_logic lab=TRIM1_B}
C {devices/lab_pin.sym} 1580 -130 2 0 {name=l94 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1620 -160 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {minimum, static code} 1640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 20 0 0 {name=MINVN1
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
C {devices/lab_pin.sym} 1620 50 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 20 2 0 {name=l98 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1620 -10 0 0 {name=l99 sig_type=std_logic lab=TRIM1_B}
C {devices/lab_pin.sym} 1620 20 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {minimum, static code} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -680 0 0 {name=MUNIT0
W=0.5
L=4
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
C {devices/lab_pin.sym} 2020 -650 0 0 {name=l101 sig_type=std_logic lab=SRC0}
C {devices/lab_pin.sym} 1980 -680 2 0 {name=l102 sig_type=std_logic lab=PTRIM}
C {devices/lab_pin.sym} 2020 -710 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -680 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {one unit, W 0.5 L 4 as a PTRIM finger} 2040 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -480 0 0 {name=MSWX0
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -450 0 0 {name=l105 sig_type=std_logic lab=IX}
C {devices/lab_pin.sym} 1980 -480 2 0 {name=l106 sig_type=std_logic lab=TRIM0_B}
C {devices/lab_pin.sym} 2020 -510 0 0 {name=l107 sig_type=std_logic lab=SRC0}
C {devices/lab_pin.sym} 2020 -480 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {small drain load on X} 2040 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -330 0 0 {name=MSWD0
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l109 sig_type=std_logic lab=IDL}
C {devices/lab_pin.sym} 1980 -330 2 0 {name=l110 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 2020 -360 0 0 {name=l111 sig_type=std_logic lab=SRC0}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {small drain load on DL} 2040 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -130 0 0 {name=MINVP0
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l113 sig_type=std_logic lab=TRIM0_B}
C {devices/lab_pin.sym} 1980 -130 2 0 {name=l114 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 2020 -160 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {minimum, static code} 2040 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 20 0 0 {name=MINVN0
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
C {devices/lab_pin.sym} 2020 50 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 20 2 0 {name=l118 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 2020 -10 0 0 {name=l119 sig_type=std_logic lab=TRIM0_B}
C {devices/lab_pin.sym} 2020 20 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {minimum, static code} 2040 40 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 760 0 0 0.3 0.3 {}
T {estimated from the floorplan, about 0.1 fF/um; removed once the block is drawn} 0 780 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 0 800 0 0 {name=WIRE_LOADS only_toplevel=false value="CW_SRC0 SRC0 VSS 1f
CW_SRC1 SRC1 VSS 1f
CW_SRC2 SRC2 VSS 1f
CW_SRC3 SRC3 VSS 1f
CW_SRC4 SRC4 VSS 1f
CW_SRC5 SRC5 VSS 1f
CW_TRIM0_B TRIM0_B VSS 1f
CW_TRIM1_B TRIM1_B VSS 1f
CW_TRIM2_B TRIM2_B VSS 1f
CW_TRIM3_B TRIM3_B VSS 1f
CW_TRIM4_B TRIM4_B VSS 1f
CW_TRIM5_B TRIM5_B VSS 1f"}
