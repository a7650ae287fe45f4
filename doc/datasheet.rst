okaslew-buffer datasheet
========================

okaslew-buffer is a unity-gain buffer for the SAR ADC of a low-power
microcontroller on SKY130. It drives the ADC's sampling switch and 2 pF
capacitor from a source of up to 1 kOhm and settles a 0.5 V step to
1 mV within 200 ns. The amplifier is a two-stage Miller op-amp: a
pfet_01v8_lvt input pair folded into nfet_01v8 cascodes, an nfet_01v8
common-source second stage, a 1.5 pF cap_mim_m3_1 Miller capacitor and a
5 kOhm res_high_po nulling resistor. Two asymmetric comparators watch
VIN against VOUT. When the error exceeds their threshold (about 120 to
210 mV over corners and mismatch), one of them switches a pair of boost current sources into the
Miller node and the output, and the pair is released once the error has
fallen below the threshold again. In the linear region the boost is
idle, so offset, noise and idle current are those of the plain op-amp.
A bias block fed by a 10 uA reference takes the power-down pin, and a
6-bit current DAC trims the offset once on the tester.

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
     - ``.ci/run`` from a clean clone of commit 26e732f, which runs
       ``signoff run`` on ``signoff/okaslew.toml`` and
       ``signoff/okaslew_core.toml`` (the results table of the README)
   * - supply
     - ``signoff sim signoff/okaslew.toml supply --corner
       tt,ss_cold,ss_hot,ff_hot,fs_hot``
   * - noise
     - ``signoff sim signoff/okaslew.toml noise --corner tt``
   * - plots
     - ``make plots``: the settle bench at the five corners, the loop bench
       at tt and the trim bench with 20 samples at tt
   * - area
     - ``make area``
   * - model
     - ``signoff sim signoff/okaslew.toml model --corner C`` at each of
       the five corners, on the sources of commit cefe6cf
   * - firmware
     - ``make firmware FIRMWARE_CORNER=C`` at tt, ss_cold and fs_hot,
       on the sources of commit cefe6cf

The supply, noise, plots and area runs were made on the sources of
commit cefe6cf, whose circuits and layout are those of 26e732f. Where a
figure of the plots run repeats one of CI's, the two agree.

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
     - 86.2 ns
     - 121.6 ns (fs_hot)
     - at most 200 ns
     - CI
   * - Settling to 1 mV, falling
     - 0.75 to 0.25 V at the start of a track phase
     - 85.5 ns
     - 122.1 ns (fs_hot)
     - at most 200 ns
     - CI
   * - Slew rate, rising
     - 20 to 80% of the same step
     - 80.0 V/us
     - 58.2 V/us (ss_cold)
     - at least 40 V/us (stretch)
     - CI
   * - Slew rate, falling
     - 20 to 80% of the same step
     - 61.7 V/us
     - 43.3 V/us (ss_cold)
     - at least 40 V/us (stretch)
     - CI
   * - Phase margin
     - boost idle, switch closed on 2 pF, worst of CM 0.25, 0.5, 0.75 V
     - 73.4 deg
     - 66.9 deg (ff_hot)
     - at least 55 deg
     - CI
   * - Unity-gain frequency
     - as above, CM 0.5 V
     - 14.3 MHz
     -
     -
     - plots
   * - Loop gain at 1 kHz
     - as above, CM 0.5 V
     - 82.6 dB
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
     - 136.5 mV
     - 120.5 mV (ss_cold)
     - at least 100 mV
     - CI
   * - Wake time
     - PD edge to VOUT within 1 mV, 0.5 V input, switch closed
     - 415 ns
     - 531 ns (ss_cold)
     - at most 1500 ns
     - CI
   * - Offset, untrimmed
     - code 32, 20 samples
     - -6.84 to 4.31 mV (sigma 3.00 mV)
     -
     - printed
     - CI
   * - Offset, trimmed
     - code from the tester search, 20 samples
     - 0.19 mV
     - 0.90 mV (ff_hot)
     - at most 1 mV at tt, 3 mV
     - CI
   * - Static error
     - VOUT - VIN at 0.25, 0.5 and 0.75 V, code held, 20 samples
     - 0.37 mV
     - 1.40 mV (fs_hot)
     - at most 1 mV at tt, 3 mV (project)
     - CI
   * - Supply current, awake
     - boost idle, IBIAS included
     - 105.7 uA
     - 114.5 uA (ff_hot)
     - at most 120 uA at tt
     - CI, supply
   * - Supply current, power-down
     - PD high, from VDD, IBIAS excluded
     - 2.6 nA
     - 0.56 uA (ff_hot)
     - printed
     - supply
   * - Output noise
     - in track, 1 Hz to 344 MHz, estimate from ``.noise``
     - 200 uV rms
     -
     - printed
     - noise
   * - Steps, settling to 1 mV
     - steps from just above the threshold to 0.5 V, switch closed and in
       hold, and a wake into an open switch
     - 122.1 ns
     - 233.8 ns (ss_cold)
     - at most 200 ns (project)
     - CI, missed
   * - Steps, other detector firings
     - the switch-closed steps above
     - 0
     - 2 (fs_hot)
     - 0 (project)
     - CI, missed

The two steps rows are open and listed in ``signoff/pending``. Only the
tt column of the awake supply current is a row of sign-off, and the other
corners come from the supply run.

Step response
-------------

.. image:: plots/step_response.png
   :alt: VOUT for the rising and falling step at tt and fs_hot

The settle bench at tt and at its slowest corner, fs_hot (plots run,
extracted core). The lower panels show VOUT against its final value with
the 1 mV band. On the extracted core the detectors release the boost
late, so the rising edge overshoots by 79 to 146 mV and the falling
one by 40 to 182 mV over the five corners before they settle (plots
run), against at most 5 mV on the schematic
(README, Results). Settling still meets its rows, and the overshoot is
listed in ``signoff/pending``.

Loop gain
---------

.. image:: plots/loop_gain.png
   :alt: loop gain magnitude and phase at tt for three input levels

The loop bench at tt (plots run, extracted core) breaks the loop by
Tian's method with the DC loop closed and the switch closed on 2 pF.
The three input levels lie within 1 deg of each other in phase margin.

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
11 mV each way at tt (note "Trim step", schematic). In the plots
run the codes at tt span 11 to 45 over the 20 samples.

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
200 uV rms at tt (noise run, extracted core). The res_high_po nulling
resistor contributes 54.4 uV rms of it, which a project row holds
present, so that the poly resistor model is known to make noise. The
switch's own kT/C noise on the 2 pF belongs to the ADC and is not
included.

Power-down
----------

With PD high every mirror leg, the fold sources and the second-stage
load are cut, the boost is held off, and the second stage pulls VOUT
low. The supply run reads 2.6 nA from VDD at tt and at most 0.56 uA
(ff_hot) over the five corners. IBIAS keeps flowing (10 uA), because the
chip's reference owns it.

Behavioural model
-----------------

``model/okaslew_buffer.va`` is a Verilog-A model of the buffer with the
macro's pins, for the chip's simulations. It settles as the transistors
do, sleeps while PD is high and holds VOUT low, wakes with the bias
lines' own recovery, carries the offset that the trim code leaves, and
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
     - 6.0%
     - 11.2% (fs_hot)
     - at most 15%
     - model
   * - Wake time
     - 6.4%
     - 9.8% (ff_hot)
     - at most 15% (project)
     - model

At fs_hot the falling step undershoots to 67 mV, where the rising
detector's threshold falls, and the transistors' rising detector fires
14 ns after the model's, so the model settles that edge 11% sooner
(the note on the behavioural model).

Firmware duty cycle
-------------------

``make firmware`` runs 100 conversions on the model with the ADC load of
transistors: PD falls, the ADC tracks for 1.7 us and samples as its
switch opens, PD rises 0.5 us later, and the multiplexer moves to the
next channel (a fixed sequence between 0.25 and 0.75 V) while the buffer
sleeps, 4 us a conversion. It prints the worst error of VOUT just before
the switch opens and of the held sample 100 ns after.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst VOUT - VIN
     - Worst held sample - VIN
     - Run
   * - tt
     - 0.42 mV
     - 1.60 mV
     - firmware
   * - ss_cold
     - 0.32 mV
     - 1.14 mV
     - firmware
   * - fs_hot
     - 0.74 mV
     - 1.54 mV
     - firmware

At each corner VOUT's error is the same in all 100 conversions to
0.1 uV, and equals the model's offset at code 32 at that corner, so
every conversion had settled when the switch opened. No conversion
failed. The held sample
adds the switch's hold kick.

Planted faults
--------------

Three faults are planted by sign-off in copies of the project, each a
designer's slip given as a patch under ``tests/faults/``, and each must
turn a passing row into a failing one (the note on the planted faults
gives the figures).

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Fault
     - Slip
     - Caught by
   * - ``rz_tenth_length``
     - Rz drawn 2 um long instead of 20 um, in the layout and the
       schematic; the model bench's Rz falls with it
     - phase_margin, at tt, ss_hot and ff_hot
   * - ``detector_lengths_swapped``
     - the detector's long and short input devices swapped, which turns
       its threshold around
     - idle_current, at tt (both boost pairs stay on)
   * - ``mirror_piece_swapped``
     - one diode-side piece of the first-stage mirror with its drain
       drawn onto SX, a slip in the interdigitation table
     - LVS of the core's configuration

Area
----

The core measures 32,659 um2 (figure ``okaslew_core.area_um2`` of the
CI run, 139.3 by 234.4 um in the area run), with zero DRC errors and an
LVS match. Bias block and trim DAC are not drawn yet.

The whole macro is estimated at about 46,000 um2 (area run, 46,278 um2).
Each of the 101 schematic devices of the bias block and trim DAC is
generated with the kit's device generator as the core's devices are,
each with its own guard ring and a bank as one device of all its
fingers. Their cells add up to 2,053 um2 (bias 1,155 um2, trim DAC
898 um2). The drawn core is 6.63 times the sum of its 92 device cells
(4,925 um2), which covers its channel routing, and the same factor is
applied to the bias block and trim DAC. The estimate assumes that they
are routed in the same style as the core.

.. image:: plots/core_layout.png
   :alt: the drawn core in Magic

The drawn core as Magic renders it. The Miller capacitor is the black
square at the top, with Rz to its left.

Integration
-----------

- Load. The figures hold for the load above, with the switch's
  inverters from sky130_fd_sc_hd. The switch's on-resistance is about
  363 Ohm at 0.5 V (noise run). A larger capacitor or a slower switch
  needs the loop and settle benches run again.
- Channel changes. The multiplexer should change channel at the start
  of a track phase, which is the case that the settle rows sign off. A
  step made during the hold phase lands on a bare output node. On the
  extracted core such a step overshoots, and the worst one settles
  233.8 ns after its track phase starts (ss_cold, steps row, open). Until
  the steps rows are met, a change during the hold phase must not be
  used.
- Settle window. VOUT is within 1 mV of its final value within 200 ns of
  a step at the start of the track phase, 122.1 ns at the worst corner.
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
  value within 531 ns at the worst corner (ss_cold) and 415 ns at tt,
  against the specification's 1.5 us. The switch may be opened for the
  first sample no earlier than 1.5 us after PD falls. IBIAS must be
  present before PD falls, and the trim code must be static.
