* Outer loop gain of the buffer at one load point

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/miller_network.spice
.include @ROOT@/spice/arkdamp.spice
.include @ROOT@/benches/lib/supplies.spice
.include @ROOT@/benches/lib/scan_driver.spice
.include @ROOT@/benches/lib/code_map.spice

* load point: the code matches the load unless a row sets it
.param cload=@CLOAD@ iload=@ILOAD@ vref=@VREF@ code=-1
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

* keepopinfo keeps the operating point of the sweep, so the transient runs once
.option method=gear reltol=1e-4 keepopinfo
.control
set num_threads=1

* Settle by a 60 us transient from zero, since Newton from zero does not
* converge for the whole buffer.
optran 0 0 0 100n 60u 0
ac dec 30 1k 300meg

* record the levels that the block decks hold
setplot op1
let error_mv = (v(OUT) - v(VREF))*1000
let code_used = v(CODE)
let level_n1 = v(xdut.xcore.N1)
let level_gp = v(xdut.xcore.GP)
let level_gn = v(xdut.xcore.GN)
let level_fr = v(xdut.FR)
let level_fl = v(xdut.xcore.FL)
let level_x = v(xdut.xcore.xmiller.X)
let level_y = v(xdut.xcore.xmiller.Y)
echo "dc_error_mv = $&error_mv"
echo "code = $&code_used"
echo "level_n1 = $&level_n1"
echo "level_gp = $&level_gp"
echo "level_gn = $&level_gn"
echo "level_fr = $&level_fr"
echo "level_fl = $&level_fl"
echo "level_x = $&level_x"
echo "level_y = $&level_y"

setplot ac1
let loop_gain = -v(OUT)/v(FB)
wrdata @NAME@.txt loop_gain
.endc
.end
