* slew_detector bench: threshold, delay at 50 mV overdrive and release at 60 V/us
.param vcm=0.5 vstart=0 t1=5n v1=0 t2=6n v2=0 t3=100n v3=0

* The detector is flat inside the drawn core, so this bench runs the
* leaf schematic on its own.
.include ../build/xschem/slew_detector.spice

* SUPPLY AND BIAS
VVDD vdd 0 {vdd}
VPD pd 0 0
IBIAS pdet 0 1u
XBIAS pdet pdet vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=3.33 nf=1 mult=1 m=1

* INPUTS
VINP inp_src 0 PWL(0 {vcm+vstart} {t1} {vcm+v1} {t2} {vcm+v2} {t3} {vcm+v3})
VINN inn_src 0 {vcm}
RINP inp_src inp 1k
RINN inn_src inn 1k

* DEVICE UNDER TEST
XDUT vdd 0 inp inn pdet pd fire fire_b slew_detector

* SWITCH GATES OF SLEW_BOOST
XLOADN 0 fire 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 mult=1 m=1
XLOADP vdd fire_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 mult=1 m=1

.control
set num_threads=1
set ok = 1

* THRESHOLD, SLOW RAMP
alterparam vstart=0
alterparam t1=5n
alterparam v1=0.1
alterparam t2=405n
alterparam v2=0.3
alterparam t3=410n
alterparam v3=0.3
reset
tran 0.5n 410n
let half = v(vdd)[0]/2
let tfire = -1
meas tran tfire when v(fire)=$&half rise=1
let vsw = -1
if tfire > 0
  let diff = v(inp) - v(inn)
  meas tran vsw find diff at=$&tfire
end
if vsw > 0
  let vsw_mv = vsw*1000
  echo "vsw_mv = $&vsw_mv"
  set vswval = "$&vsw"
else
  set ok = 0
  echo "vsw measurement failed"
end

* DELAY, STEP TO 50 MV PAST THE THRESHOLD
if $ok > 0
  let level = $vswval + 0.05
  alterparam vstart=0
  alterparam t1=5n
  alterparam v1=0
  alterparam t2=6n
  alterparam v2=$&level
  alterparam t3=30n
  alterparam v3=$&level
  reset
  tran 0.01n 30n
  let half = v(vdd)[0]/2
  let tcross = -1
  let tout = -1
  let diff = v(inp) - v(inn)
  meas tran tcross when diff=$vswval rise=1
  meas tran tout when v(fire)=$&half rise=1
  if tcross > 0 and tout > tcross
    let delay_ns = (tout - tcross)*1e9
    echo "delay_ns = $&delay_ns"
  else
    echo "delay measurement failed"
  end
end

* RELEASE, RAMP DOWN AT 60 V/US
if $ok > 0
  let high = $vswval + 0.2
  let tend = 10n + high/60e6
  let tstop = tend + 10n
  alterparam vstart=$&high
  alterparam t1=10n
  alterparam v1=$&high
  alterparam t2=$&tend
  alterparam v2=0
  alterparam t3=$&tstop
  alterparam v3=0
  reset
  tran 0.01n $&tstop
  let half = v(vdd)[0]/2
  let tcross = -1
  let tout = -1
  let diff = v(inp) - v(inn)
  meas tran tcross when diff=$vswval fall=1
  meas tran tout when v(fire)=$&half fall=1
  if tcross > 0 and tout > tcross
    let release_ns = (tout - tcross)*1e9
    echo "release_ns = $&release_ns"
  else
    echo "release measurement failed"
  end
end
.endc
