* okaslew_buffer: the macro, unity-gain buffer

.include okaslew_amp.spice
.subckt okaslew_buffer VDD VSS IBIAS PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VIN VOUT
xamp VDD VSS IBIAS PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VIN VOUT VOUT X okaslew_amp
.ends okaslew_buffer
