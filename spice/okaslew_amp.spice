* okaslew_amp: core with its bias and trim DAC, open loop

.include okaslew_core.spice
.subckt okaslew_amp VDD VSS IBIAS PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 INP INN OUT
xbias VDD VSS IBIAS PD PDB PTAIL PLOAD2 PDET PTRIM PBU PBD NBU NBD bias
xtrim VDD VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PTRIM X DL trimdac
xcore VDD VSS INP INN OUT X DL PD PDB PTAIL PLOAD2 PDET PBU PBD NBU NBD okaslew_core
.ends okaslew_amp
