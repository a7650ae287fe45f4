* okaslew_amp: core with its bias and trim DAC, open loop, X brought out

.subckt okaslew_amp VDD VSS IBIAS PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 INP INN OUT X
xbias VDD VSS IBIAS PD PDB PTAIL PLOAD2 PDET PTRIM PBU PBD NBU NBD PFOLD NCAS bias

* The DAC steers into the cascode sources, which are low-impedance nodes.
xtrim VDD VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PTRIM SX SD trimdac
xcore VDD VSS INP INN OUT X SX SD PD PDB PTAIL PFOLD NCAS PLOAD2 PDET PBU PBD NBU NBD okaslew_core

* WIRE LOADS
* Estimated from the floorplan at about 0.1 fF/um: bias lines run about
* 150 um from the bias block to the core, PD and PDB about 200 um.
cw_ptail PTAIL VSS 15f
cw_pfold PFOLD VSS 15f
cw_ncas NCAS VSS 15f
cw_pload2 PLOAD2 VSS 15f
cw_pdet PDET VSS 15f
cw_ptrim PTRIM VSS 5f
cw_pbu PBU VSS 15f
cw_pbd PBD VSS 15f
cw_nbu NBU VSS 15f
cw_nbd NBD VSS 15f
cw_pd PD VSS 20f
cw_pdb PDB VSS 20f
cw_sx SX VSS 8f
cw_sd SD VSS 8f
.ends okaslew_amp
