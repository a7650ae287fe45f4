Trim step
=========

The first cut of the trim DAC used a unit of 40 nA (25 units in the
PTRIM diode). At tt the step came out at about 0.52 mV, against the
plan's 0.35 mV, and the range, about 16 mV each way, was far more than
the offset needs.

The PTRIM diode has 37 units, for a unit of 27 nA. The trim bench
at tt with no mismatch then reads -0.60 mV at code 32 and 0.11 mV at
code 30, a step of about 0.355 mV, and the range is about 11 mV each
way. Over 20 samples the codes span 15 to 52 at the four corners, and
the trimmed offset is at most 0.17 mV at tt and 1.05 mV at ss_hot
(``signoff sim signoff/okaslew.toml trim``, schematic). Wake stays under
300 ns at every corner.
