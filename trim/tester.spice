* Production tester around the buffer: static code, switch held closed, voltmeter on VOUT and VIN

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1
.param vin=0.5

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
iref vdd ibias 10u

* CODE PINS
vpd pd 0 0
vtrim5 trim5 0 {b5 * vdd}
vtrim4 trim4 0 {b4 * vdd}
vtrim3 trim3 0 {b3 * vdd}
vtrim2 trim2 0 {b2 * vdd}
vtrim1 trim1 0 {b1 * vdd}
vtrim0 trim0 0 {b0 * vdd}

* INPUT
vsrc vsrc 0 {vin}
rsrc vsrc vin 1k

xdut vdd 0 ibias pd trim5 trim4 trim3 trim2 trim1 trim0 vin vout okaslew_buffer

* ADC LOAD
vclk clk_src 0 {vdd}
rclk clk_src clk_in 1k
xload vddd 0 vout clk_in sample adc_load

* VOLTMETER INPUTS
rmeter_out vout 0 10meg
rmeter_in vin 0 10meg
