Behavioural model
=================

``model/okaslew_buffer.va`` is the buffer as the chip's simulations see
it. It has the macro's pins (VDD, VSS, IBIAS, PD, TRIM5 to TRIM0, VIN,
VOUT), is compiled by OpenVAF into ``build/model/okaslew_buffer.osdi``
(``make model``) and is loaded through ``[spice] osdi``. OpenVAF is
continuous-time only, so the model has no events: every switch is a
tanh or a softplus and every delay is a lag on an internal node. While a
detector is within 50 mV of its threshold or between states the model
bounds the simulator's step to 50 ps, because the settle and wake decks
allow steps of 0.5 and 1 ns, which would otherwise move a detector's
release by up to a step.

Structure
---------

- First stage. The error VIN - VOUT plus the offset drives a tanh
  transconductor, gm1, that limits at itail_sink when it pulls X down and
  at itail_source when it pushes X up (the folded stage sinks up to the
  tail current but sources only the fold current). Its current reaches X
  through a single pole, tau_stage, for the tail and fold nodes. X has
  ro1 to its rest level vx0, cx to VSS, and is clamped to the rails.
  The pair's tail follows the lower input (a softmin of the pair's own
  width), and charging its capacitance c_tail takes current from the
  tail source. While OUT slews up the stage so sinks less than its tail
  current and X rises further. Only the sinking side is affected,
  because the sourcing side is held at the fold current.
- Compensation. Rz from X to MILLER, Cc from MILLER to OUT, and M2's
  gate-drain capacitance cgd from X to OUT.
- Second stage. M2 is I = isrc (softplus((Vx - vt2)/s) /
  softplus((vx0 - vt2)/s))^2, square law above vt2 and exponential below,
  against a load of isrc. OUT steps couple into the load's gate line,
  which recovers slowly: the load current is scaled by
  1 - load_kick q, where q is OUT through a high-pass of tau_load. In
  power-down the line rests on its keeper, below its awake level, so q
  starts from load_pd when PD falls and the load starts stronger.
- Detectors. Each fires on a tanh of the input difference past its
  threshold. Its inner node follows through a lag that runs at tau_on up
  to half swing, at tau_off down to it and at tau_fast beyond, and is
  squared at half swing, 10 mV wide because a switch carries its
  source's whole current until its gate nears its threshold. A detector
  so fires and releases after its own delays whatever the length of the
  firing. The lag keeps its value right up to half swing, so that these
  delays are exactly the extracted ones. Each threshold falls by a logistic in the level of that
  detector's INN (OUT for the rising one, VIN for the falling one) below
  vsw_knee, and the fall takes hold through a lag, tau_knee, because
  the pair's inner nodes must first follow.
- Boost. The rising pair puts iup_out into OUT and takes iup_x out of
  MILLER; the falling pair puts idn_x into MILLER and takes idn_out out
  of OUT, each with a headroom factor. The OUT-side currents change with
  OUT by up_slope and dn_slope. Firing swings each source's drain, which
  kicks its gate line through the gate-drain capacitance, and the lines
  are decoupled and held, so the kick lasts the whole edge: the
  currents are raised by up_kick, dn_kick, up_x_kick and dn_x_kick. The
  rising OUT-side source sits behind a switch that runs saturated, so
  its kick does not depend on OUT, while the falling sink's switch is in
  triode and its kick follows OUT (dn_kick is per volt of OUT). While it
  is kicked, the falling sink also loses current with OUT about twice as
  fast as its DC line shows, so dn_slope is taken from a held ramp of
  OUT rather than from the DC steps. The
  rising boost's OUT-side switch and the falling boost's X-side switch
  are driven by FIRE_B, one inverter after FIRE, so each follows its
  detector through a further lag (tau_up_bar_on and so on).
- Power-down and wake. PD is a tanh at half the supply. Three wake nodes
  (first stage, detectors and load) recharge at a limited rate after PD
  falls and discharge ten times faster when it rises, and each group's
  currents start once its node passes its threshold. The detectors have
  a group of their own because a comparator decides at full swing on a
  fraction of its tail current, so they fire before the first stage is
  fully awake. The boost sources have no wake of their own: their lines
  are held through power-down, so they are on as soon as a detector
  fires. In power-down X is parked at vx_pd, M2 holds OUT low, and VDD
  draws ipd; awake it draws iq.
- Trim and bias. The code is the sum of the six pins as logic levels,
  and the offset is vos + (code - 32) trim_step. IBIAS is a resistor,
  rbias, and every current follows V(IBIAS) / (rbias 10 uA).

Extraction
----------

The model bench (``benches/model_bench.tcl``, a command bench on the
core, bias and trim DAC) finds every parameter at the corner it runs at,
in its own run:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Block simulation
   * - vx0, vos, trim_step, iq, ipd, vx_pd, rbias
     - ``benches/model_rest.spice``: operating point of the closed loop at
       0.5 V, at codes 32 and 40, and with PD high
   * - gm1, itail_sink, itail_source
     - X and OUT held at rest, input difference swept over 0.1 V each way,
       tanh fitted on each side of the zero
   * - tau_stage
     - the phase of the same transconductance at 10 MHz
   * - c_tail
     - AC at 10 MHz with OUT driven alone at 0.12 V of input difference
       each way: the quadrature current at X that the conducting side
       adds, less the stage's own pole
   * - isrc, gm2, vt2, m2_softness, ro1
     - X swept with OUT held: the load current with M2 off, M2's
       transconductance at rest and its current 80 mV above
   * - Rz, Cc, cgd, cx, cout
     - AC at 10 MHz with X driven and OUT held, then with X, OUT and INP
       driven together
   * - vsw_up, vsw_dn
     - input difference swept to 0.45 V each way: the detector's output at
       half the supply
   * - iup_out, idn_out, up_slope
     - OUT and VIN moved together from 0.2 to 0.8 V, 0.3 V apart each way
       and level: a line through the steps in OUT's held current, given at
       rest
   * - iup_x, idn_x
     - X swept at 0.3 V of input difference, read where MILLER sits at rest
   * - vsw_knee and its width
     - the rising detector's threshold with OUT held at eight levels from
       40 to 300 mV
   * - tau_knee
     - OUT taken from 0.2 to 0.05 V over 30 ns with VIN at 0.25 V: the lag
       with which the fitted threshold is passed one detection delay
       before the detector fires. Where the detector fires on its full
       threshold the lag is nil
   * - detection and release lags
     - a 0.5 V input step with OUT held, then OUT ramped through the
       release at the transistors' own 20 to 80% slew rate from the settle
       deck of the same run
   * - tau_up_bar_on and the other three FIRE_B lags
     - the same steps: FIRE_B against FIRE at half the supply, at firing
       and at release
   * - up_kick
     - the same steps: OUT's held current, averaged from the firing over
       the time the transistors' boost takes to slew 0.5 V, against the
       DC line at the same level of OUT
   * - dn_kick, dn_slope
     - the falling step: OUT's held current averaged over the same time,
       but starting one such time after the firing, once the kick has
       built up. Then OUT ramped from 0.65 to 0.3 V at the transistors'
       falling slew rate: the slope of OUT's held current less X's (the
       current that MILLER sends into Cc leaves X's), relative to the
       sink's level at rest. dn_kick and dn_slope are solved so that the
       model's sink has that held level and that slope
   * - up_x_kick, dn_x_kick
     - X's held current likewise, with the lag of Rz and Cc taken out,
       against its DC value with X at rest
   * - load_kick, tau_load
     - OUT's held current after those two ramps, three window means fitted
       with an exponential
   * - load_pd
     - PLOAD2 10 ns after the first PD release, against its awake level,
       over its rise per volt of OUT on the rising ramp. The held
       transient starts in power-down, as the wake deck does
   * - the three wake rates and thresholds
     - PD released with X and OUT held: the load current with
       M2 off, the first stage's current at 0.1 V, and the rising
       detector's output at 0.3 V. Each is averaged over 10 ns, because
       the held source's current rings at the simulator's step, and the
       times at which it passes 10, 50 and 90% of its rise give the rate
       and the threshold. A current that rises from the PD edge more
       slowly than the ramp gets a threshold of zero and the rate that
       keeps its half-way time

The bench then runs the settle deck (``benches/settle.spice``) and the
wake deck (``benches/wake.spice``) once around the transistors and once
around the model, with the same stimulus, ADC load and clock, and prints
``settle_error_pct`` (the worse edge) and ``wake_error_pct``. The fitting
procedures are in ``model/extract.tcl``, with their tests in
``tests/model.test``.

Agreement
---------

Model bench at each corner (``signoff sim signoff/okaslew.toml model
--corner C`` on the sources of commit 39bdb55, detector loads at W 3
and 4, L 0.25, with the falling sink's slope taken from the held ramp):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise, transistors / model (ns)
     - Fall, transistors / model (ns)
     - settle_error_pct
     - Wake, transistors / model (ns)
     - wake_error_pct
   * - tt
     - 72.5 / 74.9
     - 28.3 / 29.7
     - 5.2
     - 151.1 / 165.0
     - 9.2
   * - ss_cold
     - 92.8 / 93.6
     - 48.8 / 43.0
     - 12.0
     - 176.4 / 199.9
     - 13.3
   * - ss_hot
     - 102.1 / 101.9
     - 51.8 / 58.9
     - 13.8
     - 179.9 / 171.0
     - 4.9
   * - ff_hot
     - 67.4 / 70.3
     - 37.0 / 40.6
     - 9.8
     - 149.1 / 144.3
     - 3.2
   * - fs_hot
     - 108.7 / 110.8
     - 67.2 / 79.1
     - 17.7
     - 185.3 / 175.5
     - 5.3

model_wake is met at all five corners. model_settle is met at four and
missed at fs_hot.

At fs_hot the falling detector releases about 5.7 ns after the input
difference passes its threshold, so OUT undershoots the input before
the sink lets go. The transistors undershoot by 47 mV, the model by
81 mV with the DC slope and by 93 mV with the ramp's slope, and the
model then takes longer to come back. The transistors' rising detector
no longer fires on that undershoot.

After the detector loads were widened
-------------------------------------

With the detectors' loads at W 3 and 4, L 0.25 (commit 39bdb55), the
model as it stood read 40.4% on the settle row at tt. Both buffers
released near 9 ns into the falling edge, but the model's OUT then
turned back by 44 mV against the transistors' 27 mV and recovered more
slowly. Over the last 3 ns before release the transistors slewed at 49
to 55 V/us and the model at 55 to 58 V/us, and the model's X sat 13 to
16 mV lower (0.536 V against 0.552 V at release). X is set by OUT's
balance, so a low X means that the model's sink was too strong late in
the edge, and M2 had further to recover once the boost let go.

The held ramp shows why. While the sink is kicked its switch runs in
triode, so its drain follows OUT down and the sink loses about
215 uA/V at tt, where the DC line and the kick together gave the model
about 125 uA/V. dn_slope is now read from that ramp. The kick builds up
over the first few nanoseconds after firing (the held current rises
from 317 to 342 uA at tt), so dn_kick is read over the following
window, and the two are solved together so that the model holds that
level at 0.75 V. This took tt from 40.4 to 5.2%. At the ss corners the
model slews more slowly than the transistors in the middle of the edge,
releases later and undershoots, which moved ss_cold from 1.2 to 12.0%
(the model now settles sooner) and left ss_hot at 13.8%. At fs_hot,
where the release comes late, the steeper sink delays it further and
deepens the undershoot (5.6 to 17.7%).

Tried and not kept, at tt unless stated:

- The ramp's slope with the kick read from the firing, as before:
  the sink was 11% weaker in the middle of the edge, the falling slew
  fell from 60.6 to 51.8 V/us and the fall settled in 44.0 ns.
- Half the difference between the ramp's slope and the old one
  (as a probe only): 35.6 ns.
- FIRE_B's release lag read where FIRE_B leaves its rail (10% of the
  supply) instead of at half: 0.125 ns in place of 0.245 ns, 42.3 ns.
  With no lag at all the fall took 44.3 ns. A 0.5 ns lag gave 28.1 ns,
  but with a 55 mV turn-back and a fast recovery instead of the
  transistors' shape, and it has no measurement behind it.
- The falling OUT-side switch's squarer 50 mV wide: 40.0 ns.
- The X-side kick of the falling boost raised by 10 points (a probe):
  44.1 ns.
- The X conductance scaled by the first stage's own slope, so that it
  goes when the stage saturates (the held sweeps at 0.3 V of input
  difference read 1 to 9 nS against 230 nS at rest): no change, since
  ro1 carries only about 10 nA during an edge.
- The first stage's sourcing limit 1.5 times the fitted one (a probe
  only, the sweep holds it at 8.0 uA from 80 mV on): 30.7 ns.

After the load line was decoupled
---------------------------------

With PLOAD2 decoupled by 1 pF, the boost lines kept through power-down
and the compact core, the model as it stood read 8.4 to 62.4%
(settle) and 8.9 to 23.6% (wake). The tt edges showed what was
missing:

- The held transient's OUT-side boost currents were 18% (rising, OUT at
  0.25 V) and 24% (falling, OUT at 0.75 V) above the DC steps at the
  same level. Firing swings each source's drain and kicks its decoupled
  gate line, which then holds for the whole edge, so the kicks are read
  from the held transient. With them and c_tail the falling slew went
  from 57.5 to 67.5 V/us (transistors 66.7).
- During the rising boost X rose to 0.64 V on the transistors and
  0.59 V on the model, because charging the pair's tail takes part of
  the tail current. c_tail brought the model to 0.61 V and, with the
  X-side kicks, to within 1 mV.
- The detectors' release was rounded to the testbench step (0.5 ns in
  the settle deck, 1 ns in the wake deck), which moved it by up to
  0.4 ns. A 20 ps input node to the lag did not make the simulator take
  smaller steps, so the step is now bounded near a threshold instead. With the lag written
  without implicit equations and kept to its extracted delay, the
  release came within 0.3 ns of the transistors' at tt.
- On wake the model's detectors fired only once the first stage was
  half awake, about 15 ns after the transistors', and the boost
  sources woke on ramps fitted to X's current, which Rz and Cc delay.
  The detectors now have a wake of their own, and the boost sources
  none.
- The wake still overshot by 5 mV, because the model's load line saw
  only OUT's rise. On the transistors PLOAD2 comes out of power-down
  about 35 mV below its level and the load starts stronger. load_pd
  took the tt wake from 19.3 to 1.6%.
- At fs_hot the model's rising detector fired within 3 ns of the
  falling step's undershoot, where the transistors' waits 15 ns. A DC
  threshold that falls at once cannot hold off, so the collapse now
  takes hold through tau_knee: 19.3 to 13.5% at fs_hot, the other
  corners unchanged.

Tried and not kept, at tt unless stated:

- load_kick set to zero (the earlier trial): 9.9% settle and 15.8% wake
  at one stage, but the transistors' rising edge does show the load
  line's slow return (a 5.6 mV overshoot), so the kick stays.
- The falling kick read at two levels of OUT (0.75 and 0.45 V), as a
  line through zero at 0.34 V: the falling slew dropped to 57.5 V/us
  and the fall settled in 44 ns at that stage. The kick is taken in proportion to OUT
  instead.
- No FIRE_B lag on either side (on commit fa85525 with the lag, 28.4 ns
  on the tt fall): 39.8 ns (65%), although fs_hot then read 11.6%. The
  lag is FIRE_B's own, measured in the same run, so it stays.
- The FIRE_B-driven switches following the lag node directly rather
  than through the squarer: 37.8 ns on the tt fall.
- The rising detector's detection lag lengthened below the knee,
  timed from the instant the fitted threshold is passed as OUT is taken
  past the knee: 11.7% settle at fs_hot but 24.5% wake, because the
  detector then also decided slowly on wake, with OUT at 0 V and 0.5 V
  of input difference, which the transistors do not.
- The boost's squarer 50 mV wide, as before, with the changes above:
  28.4 ns on the tt fall (18.0%). The transistors' switch carries its
  source's whole current until its gate nears its threshold, so the
  squarer is now 10 mV wide.

Before the detectors were redrawn
---------------------------------

With the earlier drawing of the detectors (commit 5ed944b), whose inner
nets carried about twice the wiring, the falling step at fs_hot
undershot to about 40 mV and the transistors' rising detector fired
about 25 ns late there, lifting the output by about 0.38 V. The model
then settled that edge in 73.7 ns against 93.9 ns (21.5%), and
model_settle was missed at fs_hot while met at the other four corners
(at most 8.3%). Five changes to the model were tried first, none kept:

- the model as first extracted: 24.3% (model slower);
- the threshold's collapse near VSS fitted from eight held levels:
  21.5%;
- a lag that lengthens near the knee, timed from a ramp of OUT past it
  (28.1%) or from the instant the fitted threshold is passed (28.0%).
  The model's detector then fired at about the transistors' time but
  its inner node only just passed half swing before the output rose out
  of the collapse, so it released at once and lifted the output by
  about 0.1 V;
- a detector that snaps once its inner node passes half swing (tau_fast
  0.2 ns in place of 1 ns and the boost's gate 10 mV wide in place of
  50 mV, both constants of the model). The model bench, on commit
  95a8a41 with that model compiled in its place, read 8.7% at fs_hot
  but 20.7% at ff_hot, where the squarer falling pulse let the output
  undershoot to about 50 mV against the transistors' 130 mV.

Trial netlists of the core with the extracted capacitance of the
detectors' comparison node taken out (through ``signoff sim`` with a
scratch configuration) gave 7.5% at fs_hot and 3.8% at ff_hot, so the
miss came from the detectors' wiring rather than from the model. The
detectors were then redrawn (the note on the drawn core), which is the
run above. The threshold's collapse is kept in the model.

What the model leaves out
-------------------------

- The boost switches' charge kicks at firing and release, which show as
  steps of 30 to 140 mV on the transistors' edges at tt, are not
  modelled as such, and their charge is in the kicks, spread over the
  edge. Charges added by hand to an earlier state of the model, at tt
  only, moved its falling edge by 6 to 9 ns, and were not kept.
- Mismatch. The model is extracted at each corner without samples, so
  its offset is the systematic one at code 32, -0.32 to -0.97 mV over the
  corners. A chip simulation that needs a part's offset sets vos.
- Noise: the model is noiseless.
- The threshold's collapse is fitted on the rising detector and used for
  both, since the falling one is the same leaf with its inputs swapped.
