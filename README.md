# okaslew-buffer

okaslew-buffer is the unity-gain buffer that drives the SAR ADC of a
low-power microcontroller on SKY130. It is a two-stage Miller op-amp
with a slew enhancer. The first stage is a pfet_01v8_lvt input pair
folded into nfet_01v8 cascodes, with pfet_01v8 fold sources and a
wide-swing nfet_01v8 mirror, so the pair keeps its headroom at the
bottom of the input range. The second stage is an nfet_01v8 common
source, compensated by a cap_mim_m3_1 Miller capacitor with a
res_high_po nulling resistor. Two asymmetric comparators, whose input
devices have unequal channel lengths, watch the error between VIN and
VOUT. When it exceeds their switching threshold (the lower of the two
lies between 124 and 194 mV over the five corners and 20 samples, idle
bench in the run below) one of them gates a pair of boost current
sources into the Miller node and the output, so a 0.5 V step slews at
47 to 99 V/us at the five corners without mismatch (the same run)
instead of about 10 V/us unboosted. In the linear region the boost is
idle. A bias mirror fed by a 10 uA reference powers everything and
takes the PD pin, and a 6-bit current DAC steering into the cascode
sources trims the offset once on the tester.

```
                      +----------------------------------------------+
  VIN  ---[1 kOhm]--->| INP                                          |
                      |   ota --- X --Rz-- MILLER --Cc--+--> OUT ----+--> VOUT --> switch --> 2 pF
                      |    ^ INN              |         |            |    (ADC)
                      |    +-------------|-----------|---------------+
                      |                  |           |               |
                      |   slew_detector (rise) --UP--+               |
                      |   slew_detector (fall) --DN--+--> slew_boost |
                      |                          (MILLER and OUT)    |
                      |   trimdac (TRIM5..0) ---> cascode sources    |
                      |   bias (IBIAS 10 uA, PD) ---> every line     |
                      +----------------------------------------------+
```

## Blocks

| Block | Source | Contents |
|---|---|---|
| `ota` | `xschem/ota.sch` | lvt pair W 100 L 0.35 in weak inversion, nfet_01v8 cascodes on SX and SD, 8 uA pfet_01v8 fold sources, wide-swing mirror, M2 with a 36 uA load cut by a head switch in its source, the load's gate decoupled by 1 pF, Cc 1.5 pF, Rz about 3.3 kOhm (L 13 um), power-down devices |
| `slew_detector` | `xschem/slew_detector.sch` | asymmetric pair (L 0.35 and 0.52) on a 6 uA tail, nfet_01v8_lvt current comparison, two inverters; used twice |
| `slew_boost` | `xschem/slew_boost.sch` | four sources switched at their drains into MILLER and OUT, gates on their own bias lines with MOS decoupling |
| `bias` | `xschem/bias.sch` | reference diode, one mirror leg per line (fold line and cascode gate line included), PD switches, wake boost of the amplifier's lines, keepers of 60 to 80 nA from IBIAS that hold the boost lines, FEED and PLOAD2 near their levels in power-down with their diodes switched out |
| `trimdac` | `xschem/trimdac.sch` | 6-bit binary current DAC steering between the two cascode sources |
| `okaslew_core` | `spice/okaslew_core.spice`, drawn by `layout/okaslew_core.tcl` | `ota`, both detectors, `slew_boost` |
| `okaslew_amp` | `spice/okaslew_amp.spice` | core, bias and trim DAC, open loop |
| `okaslew_buffer` | `spice/okaslew_buffer.spice` | the macro, INN tied to OUT |

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IBIAS | input | 10 uA sunk by the bias diode |
| PD | input | high powers the buffer down, VOUT is then held low |
| TRIM5 to TRIM0 | input | static offset code, 32 is mid-scale |
| VIN | input | 0.25 to 0.75 V |
| VOUT | output | into the ADC's switch and 2 pF |

## Results

The datasheet, `doc/datasheet.rst`, gives every figure with its
condition, source and run, and its plots. The short form is here. The
core (OTA, detectors, boost) is drawn, and every figure below is
simulated on its extracted netlist, with the bias block and trim DAC as
schematics. The figures come from `signoff run signoff/okaslew.toml` in
CI's run of commit 04a892a from a clean clone (its `spec/values.csv`), and
the core's own rows from `signoff run signoff/okaslew_core.toml` in the
same run. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C),
ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C) and fs_hot (fs, 1.62 V,
85 C). Rows with a tt figure only run at tt. Sampled rows give the
worst of 20 fixed-seed samples at each corner.

| Row | Limit | tt | Worst of the five corners | Status |
|---|---|---|---|---|
| settle_typ, both steps to 1 mV | at most 200 ns | 72.5 ns | | met |
| settle_rise, 0.25 to 0.75 V | at most 200 ns | 72.5 ns | 108.7 ns (fs_hot) | met |
| settle_fall, 0.75 to 0.25 V | at most 200 ns | 28.3 ns | 67.2 ns (fs_hot) | met |
| phase_margin, boost idle | at least 55 deg | 67.4 deg | 62.1 deg (ff_hot) | met |
| boost_idle at 10 mV, 20 samples | 0 firings | 0 | 0 (100 runs) | met |
| wake, PD edge to 1 mV | at most 1500 ns | 151.1 ns | 185.3 ns (fs_hot) | met |
| vos_trimmed_typ, 20 samples | at most 1 mV | 0.17 mV | | met |
| vos_trimmed, code held, 20 samples | at most 3 mV | 0.17 mV | 0.95 mV (ff_hot) | met |
| vos_untrimmed, 20 samples | printed | -5.76 to 3.40 mV | | printed |
| idle_current, reference included | at most 120 uA | 104.6 uA | | met |
| model_settle, model against transistors | at most 15% | 5.2% | 17.7% (fs_hot) | missed, pending |
| model_wake, project | at most 15% | 9.2% | 13.3% (ss_cold) | met |
| settle_fast (stretch) | at most 120 ns | 72.5 ns | | met |
| slew_rise (stretch) | at least 40 V/us | 69.3 V/us | 46.8 V/us (ss_cold) | met |
| slew_fall (stretch) | at least 40 V/us | 67.3 V/us | 47.1 V/us (ss_cold) | met |
| static_error_typ, project, 20 samples | at most 1 mV | 0.37 mV | | met |
| static_error, project, 20 samples | at most 3 mV | 0.37 mV | 1.85 mV (fs_hot) | met |
| vsw_min, project, 20 samples | at least 100 mV | 138.4 mV | 124.5 mV (ss_cold) | met |
| steps, project | at most 200 ns | 72.5 ns | 120.8 ns (fs_hot) | met |
| steps_firings, project | 0 | 0 | 0 | met |
| steps_overshoot, project | at most 100 mV | 342.3 mV | 392.9 mV (ss_cold) | missed, pending |
| overshoot, project, 20 samples | at most 25 mV | 75.4 mV | 160.6 mV (fs_hot) | missed, pending |
| settle_firings, project, 20 samples | 0 | 0 | 1 (fs_hot, 2 of 100 runs) | missed, pending |
| settle_tight, project | at most 100 ns | 72.5 ns | 108.7 ns (fs_hot) | missed, pending |
| gain_margin, switch open and closed, project | at least 10 dB | 12.8 dB | 11.6 dB (ss_cold) | met |
| wake_step, step 300 ns after PD falls, project | at most 200 ns | 92.1 ns | 117.5 ns (ss_cold) | met |
| wake_step_firings, project | 0 | 0 | 0 | met |
| pd_current, PD high, IBIAS excluded, project | at most 1 uA | 0.23 uA | 0.94 uA (ff_hot) | met |
| noise_poly_present, project | 1 | 1 | | met |
| noise_integrated (estimate from `.noise`) | printed | 178.5 uV | | printed |
| core_phase_margin, core configuration | at least 55 deg | 67.4 deg | 62.1 deg (ff_hot) | met |

The core measures 20,910 um2 (`okaslew_core.area_um2`), with zero DRC
errors in both decks and an LVS match. Without mismatch the settle
bench overshoots by 12.4 to 45.5 mV over the five corners, 22.6 mV at
tt (see the step response in the datasheet). The detectors still
release a few nanoseconds after the error falls below Vsw, and over the
mismatch samples that overrun decides the overshoot rows (design
review, R20).

The crossings outside the locked corners, run through sign-off on the
extracted core of commit 39bdb55, are in `doc/crossings.rst`. There the
gain margin with the switch open falls to 10.15 dB at sf_cold, and the
short hold-phase step overshoots by up to 166 mV.

Items that are not met or not built yet are listed in `signoff/pending`,
which CI prints. The design review and its coverage are in
`doc/design_review.rst`, and each design failure met on the way has a
short note in `doc/`.

## Use

The project needs ngspice, xschem, Magic, OpenVAF, Tcl with tcllib, the
SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every
figure against the specification. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that all that failed is on the pending
list.

```
make           # netlist the leaves, draw and extract the core, compile the model
make settle    # the settle bench at tt, nominal (no mismatch samples)
make test      # the above, Tcl tests, then signoff run on each configuration
```

`make crossings` runs the loop, detector, wake, wake_step and short
steps benches at the skewed crossings outside CI, through `signoff sim`
with the configuration `benches/crossings.toml`, and prints a table of
every figure.

`make firmware` (with `FIRMWARE_CORNER=tt` by default) extracts the
Verilog-A model's parameters at one corner and runs 100 conversions of
the firmware's duty cycle on it (wake, track, sample, sleep, with the
multiplexer moving while the buffer sleeps, and in one conversion 300 ns
after the wake instead), through `signoff sim` with
the configuration `benches/firmware.toml`. It takes about two minutes a
corner and is kept out of CI, and its results are in the datasheet. The model and its extraction are described in
`doc/model.rst`.

`make plots` runs the settle, loop and trim benches through `signoff sim`
into `build/plots/` and writes the PNGs of the datasheet
(`doc/datasheet.rst`) into `doc/plots/`. It renders the drawn core with
Magic on a virtual X display and needs the Debian packages gnuplot-nox,
netpbm, xvfb and xauth, which `.ci/run` does not install because CI does
not make the plots. `make area` prints the estimate of the macro's area
that the datasheet quotes.

## CI

`.ci/run` installs its packages, then runs `make test` with an empty
HOME and prints the CPU time (user plus system, core-seconds) of
`make test` and everything it starts. Its run of commit 04a892a from a
clean clone on 8 cores used 5,867 core-seconds (5,797 s user, 70 s
system) in 877 s, against the plan's budget of 8,000 core-seconds. It
ends with `SIGNOFF OPEN` for `okaslew` (model_settle, steps_overshoot,
overshoot, settle_firings and settle_tight open, all listed) and
`SIGNOFF PASS` for `okaslew_core`.
