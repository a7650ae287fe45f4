* okaslew supply: idle current awake with the boost idle, and power-down current
.include ../spice/okaslew_core.spice
.include ../spice/okaslew_buffer.spice
.include adc_load.spice

.param pdlevel=0

* SUPPLIES AND REFERENCE
* The reference has its own supply, so that IBIAS can be told apart.
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vdd}
iref vref ibias 10u

* STATIC PINS
vpd pd 0 {pdlevel * vdd}
.include trim_mid.spice

* INPUT
vsrc vsrc 0 0.5
rsrc vsrc vin 1k

xdut vdd 0 ibias pd trim5 trim4 trim3 trim2 trim1 trim0 vin vout okaslew_buffer

* ADC LOAD
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 499n 1000n)
rclk clk_src clk_in 1k
xload vddd 0 vout clk_in sample adc_load

.control
save i(vdd) i(vref) v(vout)

* AWAKE
alterparam pdlevel=0
reset
tran 1n 3u 0 5n
meas tran ivdd_awake avg i(vdd) from=1u to=3u
meas tran iref_awake avg i(vref) from=1u to=3u
let idle_ua = -1e6 * (ivdd_awake + iref_awake)
echo "idle_ua = $&idle_ua"

* POWER-DOWN
alterparam pdlevel=1
reset
tran 1n 3u 0 5n
meas tran ivdd_pd avg i(vdd) from=1u to=3u
meas tran iref_pd avg i(vref) from=1u to=3u
let pd_ua = -1e6 * ivdd_pd
let pd_ibias_ua = -1e6 * iref_pd
echo "pd_ua = $&pd_ua"
echo "pd_ibias_ua = $&pd_ibias_ua"
.endc
.end
