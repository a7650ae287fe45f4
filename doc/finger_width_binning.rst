Mirror ratios and finger width
==============================

SKY130's MOS models are binned on the width of one finger. A mirror
copy whose fingers are wider or narrower than its diode's lands in
another bin, and the ratio is off by far more than the area suggests.
This came up twice in the first cut, both times at tt on the schematic:

- the OTA tail, 53.3 um on 4 fingers against a 3.33 um diode finger,
  gave 11.45 uA where 16 uA was meant;
- the detector tail, 26.7 um on 4 fingers, gave 6.23 uA where 8 uA was
  meant (22% low).

The boost sources follow the same rule.

Every copy now uses its diode's finger width and L, and the count of
fingers sets the ratio (the tail is 16 fingers of 3.33 um, the detector
tail 8, the boost sources 190, 100, 65 and 150 unit devices). With that,
every line current is within 3% of its target at tt.
