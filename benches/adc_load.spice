* ADC sampling network: transmission gate, 2 pF, clock buffers

.subckt adc_load VDDD VSS IN CLK_IN SAMPLE
* CLOCK BUFFERS
xinv1 CLK_IN VSS VSS VDDD VDDD CLK_B sky130_fd_sc_hd__inv_2
xinv2 CLK_B VSS VSS VDDD VDDD CLK sky130_fd_sc_hd__inv_4

* TRANSMISSION GATE
xmn IN CLK SAMPLE VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xmp IN CLK_B SAMPLE VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1

* SAMPLING CAPACITOR
* Two 1 pF MIM plates, because one 2 pF plate is past the kit's largest drawn size.
xcs1 SAMPLE VSS sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 mult=1
xcs2 SAMPLE VSS sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 mult=1
.ends adc_load
