Power-down pull-up and a broken model bin
=========================================

The crossing runs at ss with res and cap low stopped before the
operating point: BSIM4's parameter check found Pclm negative in the
pfet_01v8 bin used by the power-down pull-up ``MPARK`` (W 0.42 L 20) and
ngspice gave up. The locked ss corners, with res and cap high, did not
show it.

MPARK was shortened to L 15, which uses a bin that passes at every corner
that is run. Its power-down current rises from 0.54 to 0.73 uA at tt (supply
bench, schematic), still under the 1 uA the plan allows.
