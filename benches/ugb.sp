* Unity-gain bandwidth ratio

.include $ROOT/spice/miller_network.spice
.include $ROOT/spice/arkdamp.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/scan_driver.spice

.param vref=1.5

* one buffer at code 0 and one at code 32, both at 20 pF and 1 mA
xsupplies VDD VREF IBIAS supplies vref={vref}
ibias32 0 IBIAS32 10u
rbias32 IBIAS32 0 10meg
vcode0 CODE0 0 0
vcode32 CODE32 0 32
xscan0 VDD CODE0
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14
+ A15 A16 A17 A18 A19 A20 A21 A22 A23 A24 A25 A26 A27 A28
+ A29 A30 A31 scan_driver
xscan32 VDD CODE32
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14
+ B15 B16 B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28
+ B29 B30 B31 scan_driver

vinject0 FB0 OUT0 dc 0 ac 1
xdut0 VDD 0 VREF FB0 OUT0 IBIAS
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14
+ A15 A16 A17 A18 A19 A20 A21 A22 A23 A24 A25 A26 A27 A28
+ A29 A30 A31 arkdamp
cload0 OUT0 0 20p
iload0 OUT0 0 1m

vinject32 FB32 OUT32 dc 0 ac 1
xdut32 VDD 0 VREF FB32 OUT32 IBIAS32
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14
+ B15 B16 B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28
+ B29 B30 B31 arkdamp
cload32 OUT32 0 20p
iload32 OUT32 0 1m

* keepopinfo saves the operating point that the ac analysis finds
.option method=gear reltol=1e-4 keepopinfo
.control
set num_threads=1

* Settle by a 60 us transient from zero, since Newton from zero does not
* converge here. The power-on hold lets go about 20 us in, and by 60 us the
* rail is within 0.4 mV of VREF at every load point (pm prints it as
* dc_error_mv). At reltol 1e-3, or with trtol 30, the transient fails with
* too small a timestep at tt at 20 pF.
optran 0 0 0 100n 60u 0
ac dec 30 1k 300meg

* check the operating point that the sweep used
setplot op1
let error0_mv = (v(OUT0) - v(VREF))*1000
let error32_mv = (v(OUT32) - v(VREF))*1000
echo "dc_error0_mv = $&error0_mv"
echo "dc_error32_mv = $&error32_mv"
setplot ac1

* first 0 dB crossing of each loop gain
let gain0 = mag(-v(OUT0)/v(FB0))
let gain32 = mag(-v(OUT32)/v(FB32))
meas ac ugb0_hz when gain0=1 cross=1
meas ac ugb32_hz when gain32=1 cross=1
let ratio = ugb0_hz/ugb32_hz
echo "ugb_ratio = $&ratio"
.endc
.end
