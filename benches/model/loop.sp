* Outer and Miller loop responses of the buffer at one load point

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

* Closed loop with two injections, of which each run of this deck drives
* one: the outer loop at FB, and the Miller loop by a current where its
* current enters the input stage (FR, read through a 0 V source from MIL).
* The undriven one is a 0 V or 0 A source, so both runs have the same
* circuit and operating point.
vinject FB OUT dc 0 ac @AC_OUTER@
xdut VDD 0 VREF FB OUT IBIAS
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31
+ MIL FR arkdamp_core
vprobe FR MIL dc 0
iprobe 0 FR dc 0 ac @AC_CURRENT@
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
let level_out = v(OUT)
let level_n1 = v(xdut.N1)
let level_gp = v(xdut.GP)
let level_gn = v(xdut.GN)
let level_fr = v(FR)
let level_fl = v(xdut.FL)
let level_x = v(xdut.xmiller.X)
let level_y = v(xdut.xmiller.Y)
echo "dc_error_mv = $&error_mv"
echo "code = $&code_used"
echo "level_out = $&level_out"
echo "level_n1 = $&level_n1"
echo "level_gp = $&level_gp"
echo "level_gn = $&level_gn"
echo "level_fr = $&level_fr"
echo "level_fl = $&level_fl"
echo "level_x = $&level_x"
echo "level_y = $&level_y"

* responses to this run's injection
setplot ac1
let v_fb = v(FB)
let v_out = v(OUT)
let i_probe = i(vprobe)
wrdata @NAME@_fb.txt v_fb
wrdata @NAME@_out.txt v_out
wrdata @NAME@_probe.txt i_probe
.endc
.end
