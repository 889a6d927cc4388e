* Miller loop phase margin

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
ibias2 0 IBIAS2 10u
rbias2 IBIAS2 0 10meg
vcode CODE 0 {scan_code}
xscan VDD CODE
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 scan_driver

* Twin in closed loop. Its output holds FB of the measured copy at the right
* DC level with no AC, which opens the outer loop there. A huge L and C would
* do the same but keep the transient operating point from settling.
xtwin VDD 0 VREF OUTT OUTT IBIAS2
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 arkdamp
cloadt OUTT 0 {cload}
iloadt OUTT 0 {iload}
efeedback FB 0 OUTT 0 1

* measured copy, Miller current broken where it enters the input stage
xdut VDD 0 VREF FB OUT IBIAS
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 MIL FR arkdamp_core
vprobe FR MIL dc 0 ac 0
iprobe 0 FR dc 0 ac 0
cload OUT 0 {cload}
iload OUT 0 {iload}

* keepopinfo saves the operating point that each ac analysis finds, so no
* separate op is needed
.option method=gear reltol=1e-4 keepopinfo
.control
set num_threads=1

* Settle by a 100 us transient from zero. Newton from zero does not converge
* here, gmin stepping is slower or does not end, and a shorter transient can
* stop while the start-up still holds OUT at VDD. Every ac analysis reruns
* it, so there are two.
optran 0 0 0 100n 100u 0

* two-injection return ratio (voltage, then current injection)
alter vprobe ac = 1
ac dec 30 1k 300meg
let return_v = -v(MIL)/v(FR)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 30 1k 300meg
let driven = -i(vprobe)
let return_i = -driven/(driven + 1)
let loop_gain = (ac1.return_v*return_i - 1)/(2 + ac1.return_v + return_i)
wrdata loop.txt loop_gain

* check the operating point of each sweep against the twin
setplot op1
let twin_mv = (v(OUT) - v(OUTT))*1000
echo "twin_error_mv = $&twin_mv"
setplot op2
let twin_mv = (v(OUT) - v(OUTT))*1000
echo "twin_error_current_mv = $&twin_mv"
.endc
.end
