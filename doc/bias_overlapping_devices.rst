Bias: two devices drawn on one spot
===================================

The first netlist of ``bias`` had the wake switch of the tail line
(``MN_PTAIL_WAKE``) placed exactly over a gate of the wake NAND
(``MP_NAND_B``). xschem joins pins that touch, so the two devices shared
nets that no wire showed. One pfet ended up with a forward-biased bulk,
and the tail line's boost leg floated, so the wake boost of ``PTAIL`` did
nothing.

The wake logic was moved to its own area of the sheet, and the
netlist was checked device by device against the schematic. The wake timer capacitor
was shortened from L 4 to L 2 at the same time, which gives a wake pulse
of about 68 ns. The bias lines then settle within 1% in about 106 ns at
tt, against 573 ns with no wake boost (bias block alone, schematic).
