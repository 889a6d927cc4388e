* Outer loop phase margin

.include $ROOT/spice/miller_network.spice
.include $ROOT/spice/arkdamp.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/scan_driver.spice
.include $ROOT/benches/lib/code_map.spice

* load point: the code matches the load unless a row sets it
.param cload=20p iload=1m vref=1.5 code=-1
.param load_leds={led_count(cload)}
.param load_code={led_code(load_leds)}
.param scan_code={code < 0 ? load_code : code}

xsupplies VDD VREF IBIAS supplies vref={vref}
vcode CODE 0 {scan_code}
xscan VDD CODE
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 scan_driver

* outer loop opened at FB by voltage injection; FB is a gate, so the ratio is exact
vinject FB OUT dc 0 ac 1
xdut VDD 0 VREF FB OUT IBIAS
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 arkdamp
cload OUT 0 {cload}
iload OUT 0 {iload}

* keepopinfo saves the operating point that the ac analysis finds, so the
* transient operating point runs once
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
let error_mv = (v(OUT) - v(VREF))*1000
echo "dc_error_mv = $&error_mv"

setplot ac1
let loop_gain = -v(OUT)/v(FB)
wrdata loop.txt loop_gain
.endc
.end
