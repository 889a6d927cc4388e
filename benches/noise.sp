* Output noise

.include $ROOT/spice/miller_network.spice
.include $ROOT/spice/arkdamp.spice
.include $ROOT/benches/lib/scan_driver.spice

.param vref=1.5

* supplies written out here because .noise needs the reference source by name
vsupply supply 0 {vdd}
rsupply supply VDD 1
vreference reference 0 dc {vref} ac 1
rreference reference VREF 1k
ibias 0 IBIAS 10u
rbias IBIAS 0 10meg

* 20 pF at code 0, 0.1 mA
vcode CODE 0 0
xscan VDD CODE
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 scan_driver
xdut VDD 0 VREF OUT OUT IBIAS
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 arkdamp
cload OUT 0 20p
iload OUT 0 0.1m

* keepopinfo saves the operating point that the noise analysis finds
.option method=gear reltol=1e-4 keepopinfo
.control
set num_threads=1

* Settle by a 60 us transient from zero, since Newton from zero does not
* converge here. The power-on hold lets go about 20 us in, and by 60 us the
* rail is within 0.4 mV of VREF at every load point (pm prints it as
* dc_error_mv). At reltol 1e-3, or with trtol 30, the transient fails with
* too small a timestep at tt at 20 pF.
optran 0 0 0 100n 60u 0

* this is an estimate from .noise, integrated over 10 Hz to 1 MHz
noise v(OUT) vreference dec 50 10 1meg
setplot noise2
let total_uv = onoise_total*1e6
echo "vn_uvrms = $&total_uv"

* check the operating point that the analysis used
setplot op1
let error_mv = (v(OUT) - v(VREF))*1000
echo "dc_error_mv = $&error_mv"
.endc
.end
