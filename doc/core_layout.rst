Drawn core
==========

``layout/okaslew_core.tcl`` draws ``okaslew_core`` (the OTA, both slew
detectors and the boost sources) in Magic from one table for each leaf
schematic. Every line of a table is a piece, one of the kit's generated
transistors without a guard ring, or a passive. The pieces sit on
thirteen rows, and neighbouring pieces of one well share a guard ring.
Between two rows runs a channel of metal3 tracks, which every terminal
reaches on a metal4 jog, and a net in several channels is joined on
metal4 spines near its terminals. The detectors' slow inner nets are
local metal3 straps instead. ``make layout`` builds
``build/layout/okaslew_core.mag`` and the netlist that the runs
simulate, with each finger bank merged into one device by
``layout/extract.tcl``.

Tables and instances
--------------------

A table line gives the row of the piece, the schematic device, the kit
device, finger width, length and fingers, then the nets of drain, gate,
source and body as the leaf schematic names them. The pieces of one
schematic device sum to its width, and LVS merges them. Lines may end
in two options:

- ``swap`` draws the source on the side that the row faces and the
  drain on the other, which keeps the detectors' TAIL with the pair's
  sources.
- ``contacts N`` contacts the diffusion over N percent of the finger
  width. The detectors' pieces use 20, which cut the coupling between
  drain and source on a piece of the detector's pair from 0.96 to
  0.42 fF. The diffusion left uncontacted adds series resistance that
  is negligible at their few microamps.

``DUMMY`` pieces are not in the schematic (LVS drops them, all four
terminals being on VDD). Capacitors and Rz go on the ``passives`` row,
which is the last. Each leaf is placed by an ``instance`` line that
repeats its ports from ``spice/okaslew_core.spice``. A leaf's inner net
takes the name ``INSTANCE_net`` (``xota_tail``, ``xdetup_z``), so it can
be probed and read in the extracted netlist. The falling detector is
placed ``mirrored``, its pieces in reverse order along its rows.

To add a device:

#. Add a line to the leaf's table, on a row near the pieces it connects
   to. Split a wide device into several lines whose widths sum to the
   schematic's.
#. A new inner net of the detector that moves on a few microamps goes
   into ``slow_nets(slew_detector)``. Its terminals must then be gates or
   drains of the two detector rows. A slow net on a source, such as
   TAIL, goes into ``quiet_nets`` instead.
#. Run ``make layout`` and read the row widths at the end of
   ``build/layout/magic.log``. Rows are balanced to about 97 um, so a
   row that grows well past that should give a piece to a narrower one.
#. Run ``signoff extract signoff/okaslew_core.toml``, then ``signoff run
   signoff/okaslew_core.toml --only drc,lvs``.

A new row is a name in ``core_rows``. The script stops with a
``layout:`` message where a jog or a riser finds no clear place, which
a different order of the pieces on the row usually cures.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Row (from the bottom)
     - Pieces
   * - ``det_n``
     - the nfets of both detectors side by side (output drivers,
       inverters, turn-round, loads)
   * - ``det_p`` (flipped)
     - their pfets over the nfets they meet (output drivers, inverters,
       turn-round), then the pairs, tail sources and power-down switches
   * - ``pair_lo``, ``pair_hi``
     - input pair with dummies, tail source, fold sources, decaps of NBU,
       NBD and PBD
   * - ``n_mirror``
     - mirror and cascodes, MGOFF, the sink switches, 16 fingers of the
       down sink bank
   * - ``n_out``
     - M2, half the up sink bank
   * - ``n_boost_1``, ``n_boost_2``
     - the rest of the sink banks
   * - ``p_boost_1`` to ``p_boost_3``
     - the source banks
   * - ``p_load``
     - second-stage load, MPARK, source switches, decap of PBU
   * - ``passives``
     - Rz, Cc and the four kick-cancel capacitors

A ring of tap surrounds each run of neighbouring pieces of one well,
with metal1 along the edge where the body is reached. Pieces in a ring
are 2 um apart (1.2 um on ``det_p``), which leaves room for the gate
jogs. The diffusion columns carry none of the kit's metal1 strips, and
one contact at the middle of each takes it up to its metal2 bar, which
halved the coupling between drain and source (1.97 to 0.96 fF on a
piece of the detector's pair). A row faces up (gates and drains to the channel above, sources and
bodies below). ``det_p`` is flipped and faces ``det_n`` across a band of
local straps, with no channel between them, and the two rows send all
their other nets away from the band over their own pieces. Every local
net is a metal3 strap in the band, reached by a metal2 riser from each
terminal, and straps whose spans overlap take different levels. Where
risers from the two rows come closer than 0.5 um, the strap of the
upper row's net takes the higher level, so that the two risers never
meet.

Before any row is drawn, the pieces are placed along their rows in x,
so that the band and the channels can be laid out from both sides. A
channel gives a net a track shared with other nets whose planned spans
lie 1 um apart. A spine is kept within the net's spans in the two
channels it joins, which makes those spans known before the spine is
drawn, except for a spine that crosses more than one row or reaches the
passives. Such a net keeps whole tracks in those two channels. A spine
that finds no clear place within 4 um of its planned span goes further
out where the net's tracks can be drawn out without meeting the nets
that share them, which the detectors' outputs need. Tracks are 0.4 um
wide on a 0.9 um pitch. A detector's TAIL takes the lowest track of its
channel with the supplies beside it. The supplies run on two spines at
the right edge.

Matching
--------

The input pair is A B B A over B A A B with a dummy at each end, in
pieces of four fingers on ``pair_lo`` and three on ``pair_hi`` (each
side 14 fingers of 7.14 um), so both devices share one centre in x and
in y. SX and SD have the same drain columns, 16.57 um2 and 118.9 um of
drain on each side in the extraction. The merged devices of the
extracted netlist carry the same drain area on both (1.035 um2 and
7.43 um a finger), and SX and SD carry 34.8 and 32.1 fF of wiring.
Each three-finger piece has its outer drain column alone, and Magic
gives a merged device the area of the finger it lists first, so a
change to the pair should be checked for equal ``ad`` and ``pd`` again.
The mirror, the cascodes and the fold sources are each interleaved
X D D X.
Each detector's pair is A B B A (short L, long L), its loads straight
below it across the band, and the falling detector is the rising one
mirrored, placed on its right.

Results
-------

``signoff run signoff/okaslew_core.toml -j 2`` passes on the sources
of commit d56a187. The load's head switch MHEAD2 and its 1 pF
decoupling MDECAP_PLOAD2 were drawn after that run (commit 3234511),
and the detectors' loads were widened (commit 39bdb55), which took the
core to 20,910 um2 (99.4 by 210.3 um, ``make area``):

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - area
     - 19,657 um2 (99.4 by 197.7 um), against 32,659 um2
   * - DRC (KLayout deck, Magic's rules)
     - 0 errors
   * - LVS
     - match
   * - planted fault ``mirror_piece_swapped``
     - caught by LVS
   * - phase margin on the extracted core
     - 76.5 (tt), 82.3 (ss_cold), 78.9 (ss_hot), 70.0 (ff_hot), 79.5 deg
       (fs_hot)
   * - wiring
     - 1,880.2 fF, against 2,208.8 fF

The detectors' slow nets, read from the extracted netlist (sum of all
capacitors on the net), with the same nets of the previous drawing. The
floor is what the pieces and their own straps carry with no wiring
between them, extracted from the pieces alone.

.. list-table::
   :header-rows: 1

   * - Net
     - Rising (fF)
     - Falling (fF)
     - Previous (fF)
     - Floor (fF)
   * - MIRP
     - 6.8
     - 7.1
     - 16.5
     - 3.8
   * - MIRN
     - 5.0
     - 5.5
     - 14.2
     - 3.3
   * - PM
     - 4.2
     - 4.4
     - 8.7
     - 2.4
   * - Z
     - 4.9
     - 5.4
     - 10.6 to 10.8
     - 2.5
   * - N1
     - 5.7
     - 6.3
     - 11.3 to 11.4
     - 3.5
   * - N2
     - 4.1
     - 4.3
     - 7.4
     - 2.2
   * - TAIL
     - 15.5
     - 14.3
     - 27 to 30
     - 7.0

PM, Z and N2 of the rising detector and PM and N2 of the falling one
are under the 5 fF aimed at, and the wiring between the pieces (the
total less the floor) is 1.7 to 3.3 fF on every net but TAIL. The floor
takes most of the budget on MIRP, MIRN and N1, and more than all of it
on TAIL, whose pair sources and tail source alone carry 7 fF. MIRP's
strap must span the pair, its two pieces being the outer ones of
A B B A. Less would need a pair drawn finger by finger with shared
source columns, which the kit's generator does not draw.

``signoff sim signoff/okaslew.toml`` at tt on the extracted core, against
the previous drawing:

.. list-table::
   :header-rows: 1

   * - Figure
     - Now
     - Previous
   * - settle_ns
     - 79.38
     - 86.24
   * - overshoot_rise_mv
     - 17.4
     - 133
   * - overshoot_fall_mv
     - 0.8
     - 40.7
   * - pm_deg
     - 76.5
     - 73.4

The settle bench was also run at the two corners where the previous
drawing overshot most, on both drawings:

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns
     - overshoot_rise_mv
     - overshoot_fall_mv
   * - fs_hot, now
     - 123.0
     - 3.1
     - 105
   * - fs_hot, previous
     - 122.1
     - 79
     - 182
   * - ss_hot, now
     - 110.9
     - 36
     - 0.8
   * - ss_hot, previous
     - 113.7
     - 146
     - 47

The rising overshoot moves a lot with small changes of the detectors'
wiring. The step before the last one gave 5.4 mV at tt and 62 mV at
ss_hot, with its slow nets within 0.4 fF of these.

Steps of the redraw
-------------------

Each step was checked with ``signoff run signoff/okaslew_core.toml
--only drc,lvs``.

.. list-table::
   :header-rows: 1

   * - Step
     - Area (um2)
   * - previous drawing, a ring to every piece
     - 32,659
   * - leaf tables, one ring to each run of pieces, passives above
     - 25,737
   * - detectors on two facing rows with the band between
     - 26,669
   * - spines joining two channels at a time, none at the left edge
     - 24,961
   * - rows balanced to about 96 um
     - 22,160
   * - shared channel tracks
     - 21,649
   * - rows reordered, detectors at the bottom
     - 20,668
   * - tracks 0.4 um wide on a 0.9 um pitch
     - 19,943
   * - second-stage load in two pieces, its row under the passives
     - 19,838
   * - detector pfets all on the flipped row over their nfets
     - 19,757
   * - band risers clear of both rows where they can
     - 19,657

Failures met on the way
-----------------------

- Short gates of several fingers take their poly contacts at the top and
  the bottom in turn. With only the top pads strapped, the second finger
  of each L 0.15 device kept its own gate, and LVS found 24 pfets
  against 23. Both bars are drawn and joined for those pieces. Dropping
  the far bar on the other pieces left their far contacts' metal1 under
  the minimum area, so it is kept over the fingers only.
- The first drawing placed the detectors' pfets eight rows above their
  nfets, and the comparison node carried about 60 fF. The rising
  detector fired 13 ns late and released late, and the settle bench at
  tt overshot by 620 mV on the extracted core. Trial netlists with one
  group of inner nets' extracted capacitance taken out at a time showed
  that every inner net counts.
- Two risers of one net closer than a metal3 space left a notch in the
  strap, and two via2 cuts 0.16 um apart. Close pads are now filled
  between and share one cut.
- A spine placed beyond the supplies' spine at the right edge shorted
  UP_B and DN_B to VDD (LVS). The supplies' spines are drawn first and
  other spines kept inside them.
- With 1.2 um between pieces on ``det_n``, a drain jog of an output
  inverter found no place clear of its own source jog, and on ``det_p``
  two power-down switches side by side left their ring no place for the
  body. ``det_n`` keeps 2 um, each switch sits at an end of ``det_p``,
  and a small ring is kept 3.6 um wide.
- The detector fault (short and long pair devices swapped) first
  stopped the build, the band having no clear riser for one pair piece.
  Terminals with the fewest places now choose first, and a drain riser
  may leave its bar anywhere over its piece.
- With the detector pfets on ``det_n`` beside the nfets (the row before
  the last step), the slow nets carried 5.0 to 8.5 fF and TAIL 18 fF,
  and three other orders of that row moved them by about 1 fF either
  way. Moving every detector pfet to ``det_p`` over its nfet brought
  them to the figures above. With only the output pfets kept on
  ``det_n``, Z and N1 came out 1.5 to 2 fF higher.
- The detectors' outputs then leave from both rows, and their spines
  found no clear place through the band within their planned spans,
  hence the wider search. Their tracks ran beside TAIL and gave it
  2.4 fF from UP_B, which the lowest track with the supplies beside it
  took away.
- Six devices added to the tables as a trial (a tail decap, a load
  cascode, two detector devices and two boost devices) first stopped
  the build, three of the falling detector's band nets each having to
  lie above another. Risers now keep clear of both rows where they can,
  which leaves few nets ordered, and the trial builds with zero DRC
  errors.
- Magic's own extraction keeps every finger of the boost banks apart,
  and the settle bench then took 75 s against 5 s on the schematic.
  ``layout/extract.tcl`` extracts the same layout with parallel fingers
  merged.
- The kick-cancel capacitors of 1.6 to 1.9 um were below the MIM's drawn
  minimum of 2 um, so they were made 2 um square before the layout.

The core's wire loads were removed from the schematics once it was
drawn. The bias block, the trim DAC and the nets between them and the
core keep their estimated loads.
