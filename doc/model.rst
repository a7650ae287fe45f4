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
  1 - load_kick q, where q is OUT through a high-pass of tau_load.
- Detectors. Each fires on a tanh of the input difference past its
  threshold. Its inner node follows through a lag that runs at tau_on up
  to half swing, at tau_off down to it and at tau_fast beyond, and is
  squared at half swing, so a detector fires and releases after its own
  delays whatever the length of the firing. The lag keeps its value
  right up to half swing, so that these delays are exactly the extracted
  ones. Each threshold falls by a logistic in the level of that
  detector's INN (OUT for the rising one, VIN for the falling one) below
  vsw_knee.
- Boost. The rising pair puts iup_out into OUT and takes iup_x out of
  MILLER; the falling pair puts idn_x into MILLER and takes idn_out out
  of OUT, each with a headroom factor. The OUT-side currents change with
  OUT by up_slope and dn_slope. Firing swings each source's drain, which
  kicks its gate line through the gate-drain capacitance, and the lines
  are decoupled and held, so the kick lasts the whole edge: the
  currents are raised by up_kick, dn_kick, up_x_kick and dn_x_kick. The
  rising OUT-side source sits behind a switch that runs saturated, so
  its kick does not depend on OUT, while the falling sink's switch is in
  triode and its kick follows OUT (dn_kick is per volt of OUT). The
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
   * - iup_out, idn_out, up_slope, dn_slope
     - OUT and VIN moved together from 0.2 to 0.8 V, 0.3 V apart each way
       and level: a line through the steps in OUT's held current, given at
       rest
   * - iup_x, idn_x
     - X swept at 0.3 V of input difference, read where MILLER sits at rest
   * - vsw_knee and its width
     - the rising detector's threshold with OUT held at eight levels from
       40 to 300 mV
   * - detection and release lags
     - a 0.5 V input step with OUT held, then OUT ramped through the
       release at the transistors' own 20 to 80% slew rate from the settle
       deck of the same run
   * - tau_up_bar_on and the other three FIRE_B lags
     - the same steps: FIRE_B against FIRE at half the supply, at firing
       and at release
   * - up_kick, dn_kick
     - the same steps: OUT's held current, averaged from the firing over
       the time the transistors' boost takes to slew 0.5 V, against the
       DC line at the same level of OUT
   * - up_x_kick, dn_x_kick
     - X's held current likewise, with the lag of Rz and Cc taken out,
       against its DC value with X at rest
   * - load_kick, tau_load
     - OUT's held current after those two ramps, three window means fitted
       with an exponential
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
--corner C`` on the sources of commit cefe6cf, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise, transistors / model (ns)
     - Fall, transistors / model (ns)
     - settle_error_pct
     - Wake, transistors / model (ns)
     - wake_error_pct
   * - tt
     - 86.2 / 91.4
     - 85.5 / 88.3
     - 6.0
     - 415 / 389
     - 6.4
   * - ss_cold
     - 109.5 / 105.0
     - 90.8 / 90.3
     - 4.1
     - 531 / 518
     - 2.5
   * - ss_hot
     - 113.7 / 103.1
     - 107.9 / 100.9
     - 9.3
     - 447 / 425
     - 5.0
   * - ff_hot
     - 81.7 / 79.3
     - 79.0 / 74.4
     - 5.9
     - 340 / 306
     - 9.8
   * - fs_hot
     - 121.6 / 112.0
     - 122.1 / 108.4
     - 11.2
     - 462 / 481
     - 4.1

model_settle (at most 15%) and model_wake (at most 15%, a project row)
are met at all five corners.

At fs_hot the falling step still undershoots, to 67 mV on the
transistors and 55 mV on the model, where the rising detector's
threshold falls (see the note on the rising detector below 0.12 V), and
the transistors' rising detector fires 14 ns after the model's. The
model then settles that edge 11% sooner.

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
  modelled. Charges added by hand to an earlier state of the model, at
  tt only, moved its falling edge by 6 to 9 ns, and were not kept.
- Mismatch. The model is extracted at each corner without samples, so
  its offset is the systematic one at code 32, -0.32 to -0.97 mV over the
  corners. A chip simulation that needs a part's offset sets vos.
- Noise: the model is noiseless.
- The threshold's collapse is fitted on the rising detector and used for
  both, since the falling one is the same leaf with its inputs swapped.
