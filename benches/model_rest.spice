* okaslew model blocks: closed-loop operating point, awake and powered down
.include ../spice/okaslew_amp.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref ibias 10u

* STATIC PINS
vpd pd 0 0
.include trim_mid.spice

* INPUT AT MID-RANGE
vsrc vsrc 0 0.5
rsrc vsrc vin 1k

* INN tied to OUT, as in the buffer
xdut vdd 0 ibias pd trim5 trim4 trim3 trim2 trim1 trim0 vin vout vout x okaslew_amp

.control
save v(vdd) v(vin) v(vout) v(x) v(ibias) i(vdd)
op
* Plots change with each analysis, so the supply is kept in a variable.
let vdd_level = v(vdd)
set vdd_value = "$&vdd_level"
let vx0 = v(x)
let vout0 = v(vout)
let vos_mv = 1e3 * (v(vout) - v(vin))
let vibias = v(ibias)
let iq_ua = -1e6 * i(vdd)
echo "vx0_v = $&vx0"
echo "vout0_v = $&vout0"
echo "vos_mv = $&vos_mv"
echo "vibias_v = $&vibias"
echo "iq_ua = $&iq_ua"

* TRIM STEP
* Code 40 against mid-scale 32: TRIM3 set.
alter vtrim3 dc = $vdd_value
op
let vos40_mv = 1e3 * (v(vout) - v(vin))
echo "vos40_mv = $&vos40_mv"
alter vtrim3 dc = 0

* POWER-DOWN
alter vpd dc = $vdd_value
op
let ipd_na = -1e9 * i(vdd)
let vx_pd = v(x)
let vout_pd = v(vout)
echo "ipd_na = $&ipd_na"
echo "vx_pd_v = $&vx_pd"
echo "vout_pd_v = $&vout_pd"
.endc
.end
