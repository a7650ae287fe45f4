Drawn core
==========

``layout/okaslew_core.tcl`` draws ``okaslew_core`` (the OTA, both slew
detectors and the boost sources) in Magic. Every device is one of the
kit's generated cells with its own guard ring, and the script adds its
straps: the gate pads joined on metal1, the even diffusion columns taken
down to a metal2 bar below the device and the odd ones up to a bar above
it. The devices sit in thirteen rows. Between two rows runs a channel of
metal3 tracks, one a net, with the nets of the row below on the lower
tracks and those of the row above on the upper ones. Each terminal drops
a via stack and a metal4 jog to its track. A net in several channels is
joined by a metal4 spine near its terminals, or at the left edge for the
ports and the right edge for the supplies. The passives (Rz beside Cc,
and the four kick-cancel capacitors) lie above the last channel, with
Rz's head joined to Cc's top plate on metal4.

Each detector has a row of its own: its tail source and power-down
switch, its input pair, its loads and its inverters, nfets and pfets
side by side, in the order that keeps the terminals of each inner net
together. The six inner nets that move on a few microamps (the two load
diodes' nets MIRP and MIRN, the turn-round diode's PM, the comparison
node Z and the inverter nets N1 and N2) stay off the channels. Each is
a metal3 strap in a band just above the row, reached by a metal2 riser
from each terminal, and straps that overlap take different levels of
the band. The tail source and the power-down switch take TAIL on their
even columns, so that TAIL lies in the one channel below the row with
the pair's sources.

Matching is by placement. The input pair is A B B A with a dummy at each
end, each half of a device seven fingers of 7.14 um. The mirror, the
cascodes and the fold sources are split in halves and interleaved the
same way, and each detector's short-L and long-L devices sit A B B A
about one centre, folded into four and three fingers, so that the
threshold comes from the lengths.

``make layout`` builds ``build/layout/okaslew_core.mag`` and the netlist
that the runs simulate. ``signoff run signoff/okaslew_core.toml`` gives
zero DRC errors in both decks, an LVS match, the planted layout fault
caught, and an area of 32,659 um2 (run on commit cefe6cf). Its phase
margin row on the extracted core reads 66.9 (ff_hot) to 79.4 degrees
(ss_cold) in ``signoff run signoff/okaslew.toml`` on the same sources,
against 71.9 to 84.7 on the schematic.

Failures met on the way
-----------------------

- Short gates take their poly contacts at the top and the bottom of the
  fingers in turn. With only the top pads strapped, the second finger of
  each L 0.15 device kept its own gate, and LVS found 24 pfets against
  23. The bottom pads are now strapped too and joined to the top bar at
  the right of the device.
- The first floorplan placed the detectors' pfets eight rows above their
  nfets. Their comparison nodes, which move on 1 to 3 uA, then ran on
  spines at the edge of the core and carried about 60 fF, and the
  rising detector fired 13 ns late and released late: the settle bench
  at tt overshot by 620 mV on the extracted core. With the pfets in the
  row next to the nfets and spines placed near their terminals, the
  comparison node carried 26 fF and the overshoot was 218 mV.
  Trial netlists with the extracted capacitance of one group of inner
  nets taken out at a time (through ``signoff sim`` with a scratch
  configuration) showed that every inner net counts: at fs_hot, with the
  comparison node's wiring alone taken out, the settle bench overshot by
  18 and 34 mV and the model bench met model_settle (7.5%). Each detector
  now has a row of its own with its inner nets on local straps, and its
  pair folded into fingers so that the straps' risers are short. The
  comparison node carries 11 fF, the load diodes' nets about 15 fF and
  PM, N1 and N2 7 to 11 fF. The settle bench then overshoots by 79 to
  146 mV on the rising step and 40 to 182 mV on the falling one, against
  130 to 244 and 70 to 211 mV before (full runs on commit 7a49e57 and on
  cefe6cf's sources), still far from the schematic's 5 mV, and is listed
  in ``signoff/pending``.
- Magic's own extraction keeps every finger of the boost banks apart
  (882 devices), and the settle bench then took 75 s against 5 s on the
  schematic. ``layout/extract.tcl`` extracts the same layout with
  parallel fingers merged (70 devices, coupling down to 0.1 fF), and the
  configurations simulate that netlist through their ``extracted`` key.
  It matches the schematic and runs the settle bench in 15 s.
- The extracted netlist names the OTA's inner nets ``xota_tail`` and
  ``xota_g``, so the loop bench probes those names, and the layout labels
  them in the top cell together with UP, DN, UP_B, DN_B and MILLER.
- The kick-cancel capacitors of 1.6 to 1.9 um were below the MIM's drawn
  minimum of 2 um, so they were made 2 um square before the layout.

The core's wire loads were removed from the schematics once it was
drawn. The bias block, the trim DAC and the nets between them and the
core keep their estimated loads.
