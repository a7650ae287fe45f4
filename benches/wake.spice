* okaslew wake: PD released with 0.5 V at the input, switch closed
.include ../spice/okaslew_core.spice
.include ../spice/okaslew_buffer.spice
.include adc_load.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
iref vdd ibias 10u

* STATIC PINS
.include trim_mid.spice

* POWER-DOWN RELEASE
vpdsrc pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_src pd 1k

* INPUT
vsrc vsrc 0 0.5
rsrc vsrc vin 1k

xdut vdd 0 ibias pd trim5 trim4 trim3 trim2 trim1 trim0 vin vout okaslew_buffer

* ADC LOAD
* The ADC tracks while the buffer wakes, so the switch is held closed.
vclk clk_src 0 {vdd}
rclk clk_src clk_in 1k
xload vddd 0 vout clk_in sample adc_load

.control
save v(pd) v(vout) v(xdut.xamp.xcore.up) v(xdut.xamp.xcore.dn)
tran 0.1n 2.6u 0 1n
let pd = v(pd)
let vout = v(vout)
let up = v(xdut.xamp.xcore.up)
let dn = v(xdut.xamp.xcore.dn)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata wake.dat pd vout up dn
.endc
.end
