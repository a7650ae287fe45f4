* okaslew_core: amplifier, both slew detectors and the boost sources

.subckt okaslew_core VDD VSS INP INN OUT X SX SD PD PDB PTAIL PFOLD NCAS PLOAD2 PDET PBU PBD NBU NBD
xota VDD VSS INP INN OUT X SX SD MILLER PTAIL PFOLD NCAS PLOAD2 PD PDB ota

* SLEW DETECTORS
* The falling detector is the rising one with its inputs swapped.
xdetup VDD VSS INP INN PDET PD UP UP_B slew_detector
xdetdn VDD VSS INN INP PDET PD DN DN_B slew_detector

* BOOST SOURCES
xboost VDD VSS MILLER OUT UP UP_B DN DN_B PBU PBD NBU NBD slew_boost

.ends okaslew_core
