okaslew-buffer datasheet
========================

okaslew-buffer is a unity-gain buffer for the SAR ADC of a low-power
microcontroller on SKY130. It drives the ADC's sampling switch and 2 pF
capacitor from a source of up to 1 kOhm and settles a 0.5 V step to
1 mV within 200 ns. The amplifier is a two-stage Miller op-amp: a
pfet_01v8_lvt input pair folded into nfet_01v8 cascodes, an nfet_01v8
common-source second stage, a 1.5 pF cap_mim_m3_1 Miller capacitor and a
3.3 kOhm res_high_po nulling resistor. Two asymmetric comparators watch
VIN against VOUT. When the error exceeds their threshold (the lower of
the two lies between 124 and 194 mV over corners and mismatch at
mid-scale), one of them switches a pair of boost current sources into the
Miller node and the output, and the pair is released once the error has
fallen below the threshold again. In the linear region the boost is
idle, so offset, noise and idle current are those of the plain op-amp.
A bias block fed by a 10 uA reference takes the power-down pin and
keeps the boost and load lines at their levels while the buffer
sleeps, so a step can follow a wake at once, and a 6-bit current DAC
trims the offset once on the tester.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IBIAS
     - input
     - 10 uA sunk by the bias diode, from the chip's reference
   * - PD
     - input
     - high powers the buffer down and holds VOUT low
   * - TRIM5 to TRIM0
     - input
     - static offset code, offset binary, 32 is mid-scale
   * - VIN
     - input
     - signal, 0.25 to 0.75 V
   * - VOUT
     - output
     - buffered VIN, into the ADC's switch and 2 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Reference current
     - 10 uA into IBIAS
   * - Input range
     - 0.25 to 0.75 V
   * - Source
     - 1 kOhm, edges of 1 ns
   * - Load
     - transmission gate (nfet_01v8 W 4 um and pfet_01v8 W 8 um, L 0.15 um)
       onto 2 pF, toggled at 1 MHz with 500 ns track and 500 ns hold
   * - Control pins
     - PD and TRIM5 to TRIM0 driven to VSS or VDD

Electrical characteristics
--------------------------

Every figure is simulated on transistors. The core (OTA, detectors and
boost sources) is simulated from its extracted layout, and the bias block
and trim DAC are schematics with estimated wire loads. This
netlist is called the extracted core below. The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C)
and fs_hot (fs, 1.62 V, 85 C). Mismatch rows use 20 fixed-seed samples.
The runs are:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Run
     - What was run
   * - CI
     - ``.ci/run`` from a clean clone of commit 04a892a, which runs
       ``signoff run`` on ``signoff/okaslew.toml`` and
       ``signoff/okaslew_core.toml`` (the results table of the README).
       Its supply bench runs at the five corners, and the awake current
       at corners other than tt is read from its logs
   * - plots
     - ``make plots`` on the sources of commit 39bdb55: the settle bench
       at the five corners with 20 samples, the wake_step bench at the
       five corners, the loop bench at tt and the trim bench with 20
       samples at tt
   * - area
     - ``make area`` on the sources of commit 39bdb55
   * - firmware
     - ``make firmware FIRMWARE_CORNER=C`` at tt, ss_cold and fs_hot,
       on the sources of commit 2dbd5d2

The circuits and layout of 39bdb55 and 2dbd5d2 are those of 04a892a, and
the model of 2dbd5d2 is that of 04a892a. Where a figure of the plots run
repeats one of CI's, the two agree.

.. list-table::
   :header-rows: 1
   :widths: 24 26 10 18 10 12

   * - Parameter
     - Condition
     - tt
     - Worst corner
     - Limit
     - Run
   * - Settling to 1 mV, rising
     - 0.25 to 0.75 V at the start of a track phase
     - 72.5 ns
     - 108.7 ns (fs_hot)
     - at most 200 ns
     - CI
   * - Settling to 1 mV, falling
     - 0.75 to 0.25 V at the start of a track phase
     - 28.3 ns
     - 67.2 ns (fs_hot)
     - at most 200 ns
     - CI
   * - Overshoot past final
     - larger of the two steps above, 20 samples
     - 75.4 mV
     - 160.6 mV (fs_hot)
     - at most 25 mV (project)
     - CI, missed
   * - Other detector firings
     - the two steps above, 20 samples
     - 0
     - 1 (fs_hot, 2 of 100 runs)
     - 0 (project)
     - CI, missed
   * - Slew rate, rising
     - 20 to 80% of the same step
     - 69.3 V/us
     - 46.8 V/us (ss_cold)
     - at least 40 V/us (stretch)
     - CI
   * - Slew rate, falling
     - 20 to 80% of the same step
     - 67.3 V/us
     - 47.1 V/us (ss_cold)
     - at least 40 V/us (stretch)
     - CI
   * - Phase margin
     - boost idle, switch closed on 2 pF, worst of CM 0.25, 0.5, 0.75 V
     - 67.4 deg
     - 62.1 deg (ff_hot)
     - at least 55 deg
     - CI
   * - Gain margin
     - switch closed and open, worst of CM 0.25, 0.5, 0.75 V
     - 12.8 dB
     - 11.6 dB (ss_cold)
     - at least 10 dB (project)
     - CI
   * - Unity-gain frequency
     - switch closed, CM 0.5 V
     - 13.3 MHz
     -
     -
     - plots
   * - Loop gain at 1 kHz
     - as above, CM 0.5 V
     - 82.7 dB
     -
     -
     - plots
   * - Boost firings
     - 10 mV differential input, CM 0.25, 0.5 and 0.75 V, 20 samples
     - 0
     - 0 in 100 runs
     - 0
     - CI
   * - Lower detector threshold
     - mid-scale, 20 samples
     - 138.4 mV
     - 124.5 mV (ss_cold)
     - at least 100 mV
     - CI
   * - Wake time
     - PD edge to VOUT within 1 mV, 0.5 V input, switch closed
     - 151.1 ns
     - 185.3 ns (fs_hot)
     - at most 1500 ns
     - CI
   * - Step after a wake
     - 0.25 to 0.75 V and back, 300 ns after PD falls, to 1 mV
     - 92.1 ns
     - 117.5 ns (ss_cold)
     - at most 200 ns, no other firing (project)
     - CI
   * - Offset, untrimmed
     - code 32, 20 samples
     - -5.76 to 3.40 mV (sigma 2.54 mV)
     -
     - printed
     - CI
   * - Offset, trimmed
     - code from the tester search, 20 samples
     - 0.17 mV
     - 0.95 mV (ff_hot)
     - at most 1 mV at tt, 3 mV
     - CI
   * - Static error
     - VOUT - VIN at 0.25, 0.5 and 0.75 V, code held, 20 samples
     - 0.37 mV
     - 1.85 mV (fs_hot)
     - at most 1 mV at tt, 3 mV (project)
     - CI
   * - Supply current, awake
     - boost idle, IBIAS included
     - 104.6 uA
     - 114.1 uA (ff_hot)
     - at most 120 uA at tt
     - CI
   * - Supply current, power-down
     - PD high, from VDD, IBIAS excluded
     - 0.23 uA
     - 0.94 uA (ff_hot)
     - at most 1 uA (project)
     - CI
   * - Output noise
     - in track, 1 Hz to 344 MHz, estimate from ``.noise``
     - 178.5 uV rms
     -
     - printed
     - CI
   * - Steps, settling to 1 mV
     - steps from just above the threshold to 0.5 V, switch closed and in hold, and a wake into an open switch
     - 72.5 ns
     - 120.8 ns (fs_hot)
     - at most 200 ns (project)
     - CI
   * - Steps, overshoot
     - the same steps
     - 342.3 mV
     - 392.9 mV (ss_cold)
     - at most 100 mV (project)
     - CI, missed
   * - Steps, other detector firings
     - the switch-closed steps above
     - 0
     - 0
     - 0 (project)
     - CI

The rows marked missed are open and listed in ``signoff/pending``, with
the settle bench's settle_tight row (at most 100 ns, 102.1 ns at ss_hot
and 108.7 ns at fs_hot). Only the tt column of the awake supply current
is a row of sign-off, and the other corners come from the same run's
supply bench.

Step response
-------------

.. image:: plots/step_response.png
   :alt: VOUT for the rising and falling step at tt and fs_hot, and the step after a wake at tt and ss_cold

The settle bench at tt and at its slowest corner, fs_hot, which is also
the corner of the largest overshoot (plots run, extracted core, no
mismatch). The second row shows the first 60 ns against the final
value, the third the 1 mV band. While a boost runs, VOUT leads the
sampled node by the boost current across the switch, so the short peak
just before the release is read as overshoot (22.6 mV at tt on the
rising edge). When the boost releases, VOUT turns back by 80 to 140 mV,
from where the loop settles it. At fs_hot the falling edge's boost
releases late and VOUT undershoots by 45.5 mV. Over 20 samples the
overshoot reaches 160.6 mV at fs_hot and 75.4 mV at tt (CI). Settling
meets the specification's rows at every corner and sample, and the
overshoot, firing and settle_tight rows are listed in
``signoff/pending``.

The bottom row is the wake_step bench at tt and at its slowest corner,
ss_cold. PD falls at 0 ns with VIN held, the buffer comes out of
power-down with VOUT held low, and VOUT reaches the input in about
150 ns. The step arrives 300 ns after the PD edge, at the start of a
track phase, so the switch first shares VOUT with the 2 pF that still
holds its last sample (near 0 V) and the boost then carries it to the
new level. The step settles within 118 ns of its arrival, and the other
detector never fires.

Loop gain
---------

.. image:: plots/loop_gain.png
   :alt: loop gain magnitude and phase at tt for three input levels

The loop bench at tt (plots run, extracted core) breaks the loop by
Tian's method with the DC loop closed and the switch closed on 2 pF.
The three input levels lie within 1 deg of each other in phase margin.
The loop bench also breaks the loop with the switch open (the hold
phase), where the gain margin is lowest: 12.8 dB at tt and 11.6 dB at
ss_cold (CI).

Offset and trim
---------------

The offset is trimmed once on the tester, and the code is then held at
every supply and temperature. The tester runs these steps:

1. Set VDD to 1.8 V at 27 C, IBIAS to 10 uA and PD low, drive VIN with
   0.5 V through 1 kOhm and hold the ADC's switch closed on its 2 pF.
   The voltmeter has 10 MOhm inputs on VOUT and VIN.
2. A reading sets the code on TRIM5 to TRIM0, waits 2 us, and averages
   VOUT - VIN over 1 us, rounded to 10 uV.
3. Starting from code 0, each bit from TRIM5 down to TRIM0 is set in turn
   and kept when the reading is positive, because a higher code lowers
   VOUT - VIN.
4. The code found and the next code up (where the code is below 63) are
   read, and the one whose reading is smaller in magnitude is kept.
5. A search that ends at code 0 or 63 rejects the part, because its
   offset may lie beyond the trim range.
6. The code is stored and driven onto TRIM5 to TRIM0 from then on.

A search takes 8 readings. The step is about 0.355 mV and the range about
11 mV each way at tt (note "Trim step", schematic). In CI's run the
codes span 14 to 43 over the five corners and the 20 samples.

.. image:: plots/offset_trim.png
   :alt: offset at code 32 and after trim for 20 samples at tt

VOUT - VIN at 0.5 V for each sample at code 32 and at its trimmed code
(plots run, extracted core). The dotted lines are the 1 mV limit at tt.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise on the sampled value is an estimate from a
``.noise`` run of the buffer in track. The noise bench holds VIN at
0.5 V through 1 kOhm, the code at mid-scale and the switch closed on
2 pF, and integrates the noise density at VOUT from 1 Hz to the noise
bandwidth of the sampling network.

That network is a single pole, the switch's on-resistance with the 2 pF.
The bench reads the pole as the -3 dB point of v(sample) / v(vout) in an
AC run, 219 MHz at tt, which is 363 Ohm with 2 pF. Its noise bandwidth
is pi/2 times the pole, 344 MHz. The integrated output noise is then
178.5 uV rms at tt (CI, extracted core). The res_high_po nulling
resistor's share is held present by a project row, so that the poly
resistor model is known to make noise. The
switch's own kT/C noise on the 2 pF belongs to the ADC and is not
included.

Power-down
----------

With PD high the mirror legs, the fold sources and the second-stage
load are cut, the boost is held off, and the second stage pulls VOUT
low. The boost lines (PBU, PBD, NBU, NBD), FEED and the load's gate line
PLOAD2 are not pulled to a rail. Their diodes are switched out and each
line is held near its awake level by a keeper of 60 to 80 nA from
IBIAS, so their decoupling keeps its charge. The load is cut by a head
switch in its source rather than at its gate for the same reason. When
PD falls the lines are ready, and the detectors need no gating beyond
PD. CI reads 0.23 uA from VDD at tt and at most 0.94 uA (ff_hot), IBIAS
excluded. IBIAS keeps flowing (10 uA), because the chip's reference
owns it.

Behavioural model
-----------------

``model/okaslew_buffer.va`` is a Verilog-A model of the buffer with the
macro's pins, for the chip's simulations. It settles as the transistors
do, sleeps while PD is high and holds VOUT low, wakes with the bias
lines' own recovery (the boost lines held ready, the load line from its
power-down level), carries the offset that the trim code leaves, and
draws the idle and power-down currents from VDD. Its parameters are
extracted at each corner from block simulations of the extracted core,
and it is compared with the transistors in the same run (the note on the
behavioural model gives its equations and the extraction).

.. list-table::
   :header-rows: 1
   :widths: 30 14 26 14 16

   * - Agreement with the transistors
     - tt
     - Worst corner
     - Limit
     - Run
   * - Settling time, worse edge
     - 5.2%
     - 17.7% (fs_hot)
     - at most 15%
     - CI, missed
   * - Wake time
     - 9.2%
     - 13.3% (ss_cold)
     - at most 15% (project)
     - CI

At fs_hot the falling detector releases about 5.7 ns after the error
falls below its threshold. The transistors undershoot by 47 mV there
and the model by 93 mV, so the model settles the falling edge in
79.1 ns against the transistors' 67.2 ns. That 17.7% misses the
specification's 15%, and the row is listed in ``signoff/pending`` with
the attempts that the note on the behavioural model records. The
model's falling slew is also 13 to 19% low over the corners (CI), because
the firing's charge kick is spread over the edge.

Firmware duty cycle
-------------------

``make firmware`` runs 100 conversions on the model with the ADC load of
transistors: PD falls, the ADC tracks for 1.7 us and samples as its
switch opens, PD rises 0.5 us later, and the multiplexer moves to the
next channel (a fixed sequence between 0.25 and 0.75 V) while the buffer
sleeps, 4 us a conversion. In one conversion, the sequence's largest
step (0.25 to 0.64 V), the multiplexer moves 300 ns after PD falls,
while the ADC already tracks. The bench prints the worst error of VOUT
just before the switch opens and of the held sample 100 ns after, and
both errors of that conversion.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst VOUT - VIN
     - Worst held sample - VIN
     - Step after the wake, VOUT - VIN
     - Run
   * - tt
     - 0.42 mV
     - 1.57 mV
     - 0.42 mV
     - firmware
   * - ss_cold
     - 0.32 mV
     - 1.13 mV
     - 0.32 mV
     - firmware
   * - fs_hot
     - 0.75 mV
     - 1.51 mV
     - 0.75 mV
     - firmware

At each corner VOUT's error is the same in every conversion to 0.1 uV, the one
stepped after its wake included, and equals the model's offset at code
32 at that corner, so every conversion had settled when the switch
opened. The held sample adds the switch's hold kick.

Planted faults
--------------

Four faults are planted by sign-off in copies of the project, each a
designer's slip given as a patch under ``tests/faults/``, and each must
turn a passing row into a failing one. The figures are from the faults
check of CI's run.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Fault
     - Slip
     - Caught by
   * - ``rz_tenth_length``
     - Rz drawn 1.3 um long instead of 13 um, in the layout and the
       schematic
     - phase_margin, 48.7 deg at ff_hot and under 55 deg at four corners
   * - ``nbu_keeper_gate_on_pd``
     - the gate of the NBU keeper diode wired to PD instead of its own
       drain, so in power-down NBU and NBD are pulled close to VSS and
       must climb back through their 1 uA legs after PD falls
     - wake_step_firings, at four corners (one firing at tt)
   * - ``detector_lengths_swapped``
     - the detector's long and short input devices swapped, which turns
       its threshold around
     - idle_current, 431 uA at tt (both boost pairs stay on)
   * - ``mirror_piece_swapped``
     - one diode-side piece of the first-stage mirror with its drain
       drawn onto SX, a slip in the interdigitation table
     - LVS of the core's configuration

Area
----

The core measures 20,910 um2 (figure ``okaslew_core.area_um2`` of the
CI run, 99.4 by 210.3 um in the area run), with zero DRC errors and an
LVS match. The compact drawing is described in the note on the core's
layout. Bias block and trim DAC are not drawn yet.

The whole macro is estimated at about 34,000 um2 (area run, 34,380 um2).
Each schematic device of the bias block and trim DAC is generated with
the kit's device generator as the core's devices are, each with its own
guard ring and a bank as one device of all its fingers. Their cells add
up to 2,351 um2 (bias 1,453 um2, trim DAC 898 um2). The drawn core is
5.73 times the sum of its 97 device cells (3,649 um2), which covers its
channel routing, and the same factor is applied to the bias block and
trim DAC. The estimate assumes that they are routed in the same style
as the core.

.. image:: plots/core_layout.png
   :alt: the drawn core in Magic

The drawn core as Magic renders it. The Miller capacitor is the black
square at the top, with Rz to its left.

Integration
-----------

- Load. The figures hold for the load above, with the switch's
  inverters from sky130_fd_sc_hd. The switch's on-resistance is about
  363 Ohm at 0.5 V (noise bench, CI). A larger capacitor or a slower switch
  needs the loop and settle benches run again.
- Channel changes. The multiplexer should change channel at the start
  of a track phase, which is the case that the settle rows sign off. A
  step made during the hold phase lands on a bare output node. Such a
  step still settles within 200 ns of the next track phase's start
  (120.8 ns at fs_hot, steps row), but it overshoots by up to 393 mV on
  the bare node (steps_overshoot, open), which the ADC must not sample.
- Settle window. VOUT is within 1 mV of its final value within 200 ns of
  a step at the start of the track phase, 108.7 ns at the worst corner.
  The final value is the mean over the last 20 ns before the switch
  opens. The window ends where the clock at the input of the switch's
  inverters leaves its track level by 2% of its swing.
- Hold kick. The switch's pfet gate moves before its nfet gate, so VOUT
  is kicked before the clock at the switch reaches its midpoint, by
  about 0.9 mV before and 6 mV just after it (note "Settle window and
  the switch's hold kick", schematic). The settle figures are therefore
  measured up to the start of the switch-opening edge, not its midpoint.
  The buffer recovers from the kick during the hold phase.
- Power-down timing. After PD falls, VOUT holds within 1 mV of its final
  value within 185.3 ns at the worst corner (fs_hot) and 151.1 ns at tt,
  against the specification's 1.5 us. A step may arrive at the start of
  a track phase from 300 ns after PD falls and settles within 200 ns of
  its arrival (117.5 ns at ss_cold, wake_step row). IBIAS must be
  present before PD falls, because the keepers that hold the lines in
  power-down run from it, and the trim code must be static.
