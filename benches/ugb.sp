* Unity-gain bandwidth ratio

.include $ROOT/spice/miller_network.spice
.include $ROOT/spice/arkdamp.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/scan_driver.spice

.param vref=1.5

* one buffer at 20 pF and 1 mA, first at code 0 and then at code 32
xsupplies VDD VREF IBIAS supplies vref={vref}
vcode CODE 0 0
xscan VDD CODE
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 scan_driver

vinject FB OUT dc 0 ac 1
xdut VDD 0 VREF FB OUT IBIAS
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 arkdamp
cload OUT 0 20p
iload OUT 0 1m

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

* Run the two codes one after the other. One circuit with two buffers took
* twice the transient timesteps at twice the cost each, so two runs of one
* buffer cost about half as much.
ac dec 30 1k 300meg
let error_mv = (op1.v(OUT) - op1.v(VREF))*1000
echo "dc_error0_mv = $&error_mv"
let gain = mag(-v(OUT)/v(FB))
meas ac ugb_hz when gain=1 cross=1

alter vcode dc=32
ac dec 30 1k 300meg
let error_mv = (op2.v(OUT) - op2.v(VREF))*1000
echo "dc_error32_mv = $&error_mv"
let gain = mag(-v(OUT)/v(FB))
meas ac ugb_hz when gain=1 cross=1

* first 0 dB crossing at code 0 over that at code 32
let ratio = ac1.ugb_hz/ac2.ugb_hz
echo "ugb_ratio = $&ratio"
.endc
.end
