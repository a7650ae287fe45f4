* okaslew noise: output noise at 0.5 V in track, integrated over the sampling network's bandwidth
.include ../spice/okaslew_core.spice
.include ../spice/okaslew_buffer.spice
.include adc_load.spice

* ngspice runs no noise analysis under KLU, its default solver, so this deck uses Sparse 1.3.
.options sparse

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
iref vdd ibias 10u

* STATIC PINS
vpd pd 0 0
.include trim_mid.spice

* INPUT
vsrc vsrc 0 dc 0.5 ac 1
rsrc vsrc vin 1k

xdut vdd 0 ibias pd trim5 trim4 trim3 trim2 trim1 trim0 vin vout okaslew_buffer

* ADC LOAD
* Held in track, so the switch stays closed on the 2 pF.
vclk clk_src 0 {vdd}
rclk clk_src clk_in 1k
xload vddd 0 vout clk_in sample adc_load

.control
* SAMPLING BANDWIDTH
* The switch's on-resistance and the 2 pF make one pole, read from
* v(sample) / v(vout). Its noise bandwidth is pi/2 times the pole.
ac dec 40 1k 10g
let track_db = db(v(sample) / v(vout))
let pole_hz = -1
meas ac pole_hz when track_db=-3.0103 fall=1
if pole_hz > 0
  let bandwidth = pi / 2 * pole_hz
  let pole_mhz = pole_hz / 1e6
  let bandwidth_mhz = bandwidth / 1e6
  let ron = 1 / (2 * pi * pole_hz * 2e-12)
  echo "sample_pole_mhz = $&pole_mhz"
  echo "noise_bandwidth_mhz = $&bandwidth_mhz"
  echo "switch_ron_ohm = $&ron"
  set stop = "$&bandwidth"

* OUTPUT NOISE
* The last argument makes ngspice list every device's integrated
* contribution, which benches/noise.tcl reads from the file.
  noise v(vout) vsrc dec 20 1 $stop 1
  print all > noise_totals.txt
else
  echo "sampling pole not found"
end
.endc
.end
