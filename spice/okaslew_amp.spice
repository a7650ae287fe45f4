* okaslew_amp: core with its bias and trim DAC, open loop

.include okaslew_core.spice
.subckt okaslew_amp VDD VSS IBIAS PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 INP INN OUT
xbias VDD VSS IBIAS PD PDB PTAIL PLOAD2 PDET PTRIM PBU PBD NBU NBD PFOLD NCAS bias

* The DAC steers into the cascode sources, which are low-impedance nodes.
xtrim VDD VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PTRIM SX SD trimdac
xcore VDD VSS INP INN OUT X SX SD PD PDB PTAIL PFOLD NCAS PLOAD2 PDET PBU PBD NBU NBD okaslew_core
.ends okaslew_amp
