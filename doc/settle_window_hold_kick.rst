Settle window and the switch's hold kick
========================================

The first run of the settle bench read 500.7 ns on both edges at tt,
while the waveform was within 1 mV of its final value about 80 ns after
each step.

The window ended where the switch's clock crossed its midpoint. The
sampling switch is a transmission gate driven by two inverters, and the
pfet's gate (the first inverter's output) starts to move before the
nfet's gate, so the output was kicked by about 0.9 mV before the clock at
the switch reached its midpoint, and by 6 mV just after. The final
value, averaged up to that point, took in part of the kick, and no
sample was within 1 mV of it.

The window now ends where the clock at the buffers' input leaves its
track level by 2% of its swing. Every later edge follows that one, so
the kick starts after it. The test ``settle-report-kick-inside-edge``
holds a kick that starts before the clock's midpoint. With the fix the
bench reads 70.5 ns rising and 88.7 ns falling at tt (schematic).
