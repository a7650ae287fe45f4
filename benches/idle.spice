* okaslew idle: boost control nets at 10 mV, open loop, and the detector thresholds
.include ../spice/okaslew_core.spice
.include ../spice/okaslew_amp.spice
.include adc_load.spice

.param vcm=0.5

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
iref vdd ibias 10u

* STATIC PINS
vpd pd 0 0
.include trim_mid.spice

* INPUTS
* INN sits at the common mode and INP is vdiff above it.
vcmsrc cm 0 {vcm}
vdiff inp_src cm 0
rinp inp_src inp 1k
rinn cm inn 1k

xdut vdd 0 ibias pd trim5 trim4 trim3 trim2 trim1 trim0 inp inn vout x okaslew_amp

* ADC LOAD
vclk clk_src 0 {vdd}
rclk clk_src clk_in 1k
xload vddd 0 vout clk_in sample adc_load

.control
save v(vdd) v(xdut.xcore.up) v(xdut.xcore.up_b) v(xdut.xcore.dn) v(xdut.xcore.dn_b)
let fired_total = 0

* The four switch-control nets, judged at half the supply, because open
* loop the output rails and the boost source currents read zero anyway.
foreach cm 0.25 0.5 0.75
  alterparam vcm=$cm
  reset
  dc vdiff -0.01 0.01 0.02
  let half = v(vdd)[0] / 2
  let fired = (v(xdut.xcore.up) gt half) + (v(xdut.xcore.up_b) lt half) + (v(xdut.xcore.dn) gt half) + (v(xdut.xcore.dn_b) lt half)
  let fired_here = fired[0] + fired[1]
  echo "fired_cm$cm = $&fired_here"
  let fired_total = fired_total + fired_here
end
echo "boost_fired = $&fired_total"

* DETECTOR THRESHOLDS AT MID-SCALE
* A failed meas leaves its vector as it was, so each one starts from a
* value outside its sweep and is printed only when it has moved. Each
* threshold is kept in a control variable, because every sweep opens a
* plot of its own.
set rise_mv = 1000
set fall_mv = 1000
alterparam vcm=0.5
reset
dc vdiff -0.05 0.45 1m
let half = v(vdd)[0] / 2
let vsw_rise = 1
meas dc vsw_rise when v(xdut.xcore.up)=$&half rise=1
if vsw_rise lt 0.5
  let vsw_rise_mv = 1e3 * vsw_rise
  echo "vsw_rise_mv = $&vsw_rise_mv"
  set rise_mv = "$&vsw_rise_mv"
else
  echo "vsw_rise measurement failed"
end

dc vdiff 0.05 -0.45 -1m
let half = v(vdd)[0] / 2
let vsw_fall = -1
meas dc vsw_fall when v(xdut.xcore.dn)=$&half rise=1
if vsw_fall gt -0.5
  let vsw_fall_mv = -1e3 * vsw_fall
  echo "vsw_fall_mv = $&vsw_fall_mv"
  set fall_mv = "$&vsw_fall_mv"
else
  echo "vsw_fall measurement failed"
end

* LOWEST THRESHOLD
let rise_kept = $rise_mv
let fall_kept = $fall_mv
if rise_kept lt 1000 and fall_kept lt 1000
  let vsw_min_mv = fall_kept
  if rise_kept lt fall_kept
    let vsw_min_mv = rise_kept
  end
  echo "vsw_min_mv = $&vsw_min_mv"
else
  echo "vsw_min not printed, a threshold was not found"
end
.endc
.end
