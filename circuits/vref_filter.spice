* vref_filter: RC between the vref pin and the comparator inputs

.subckt vref_filter vin vout vss

* 100 kohm of rhigh and 5 pF, about 1 us with the 100 kohm source
* Each capacitor reset pulls about 40 fC off the reference through the input
* pairs. The capacitor takes it at about 8 mV and hands it back through the
* resistor over microseconds, so the pin moves by a few mV. While a ramp
* rises the charge flows back as about 2.4 nA, which lifts the threshold by
* that current times both resistors, so the resistor stays at 100 kohm.
xres vin vout vss rhigh w=0.5u l=36.7u
xcap vout vss cap_cmim w=57.7u l=57.7u

* wire loads
xw1 vout vss cparasitic c=10f
.ends vref_filter
