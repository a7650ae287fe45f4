# Extracts the drawn core for simulation: flat, parallel fingers merged
# into one device each, coupling capacitance down to 0.1 fF.
load okaslew_core
flatten okaslew_core_flat
load okaslew_core_flat
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0.1
ext2spice merge aggressive
ext2spice -o okaslew_core_flat.spice
quit -noprompt
