* Six scanned rows from power-up

.include $ROOT/spice/miller_network.spice
.include $ROOT/spice/arkdamp.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/scan_driver.spice
.include $ROOT/benches/lib/led.spice
.include $ROOT/benches/lib/code_map.spice

* lit LEDs of each row and their codes from the code map
.param led_current=102.1u
.param leds0=0 code0={led_code(leds0)}
.param leds1=12 code1={led_code(leds1)}
.param leds2=48 code2={led_code(leds2)}
.param leds3=24 code3={led_code(leds3)}
.param leds4=6 code4={led_code(leds4)}
.param leds5=0 code5={led_code(leds5)}

* Each row is lit for 20 us. In the 5 us of blanking before it, the code
* changes 0.5 us after the previous row goes dark and the LEDs turn on
* 4.5 us later. The first row is longer because it starts at power-up.
xsupplies VDD VREF IBIAS supplies vref=1.5 rise=10u
vcode CODE 0 pwl(0u {code0} 60.500u {code0} 60.520u {code1} 85.500u {code1} 85.520u {code2} 
+ 110.500u {code2} 110.520u {code3} 135.500u {code3} 135.520u {code4} 160.500u {code4} 
+ 160.520u {code5})
xscan VDD CODE
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 scan_driver
xdut VDD 0 VREF OUT OUT IBIAS
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 arkdamp
crail OUT 0 20p
ifloor OUT 0 0.1m

* LED rows: one microled of area N per row, its channel sinks on in 100 ns
drow1 OUT cathode1 microled area={leds1}
ichannel1 cathode1 0 pwl(0u 0 65u 0 65.100u {leds1*led_current} 85u {leds1*led_current} 85.100u 0)
rleak1 cathode1 0 1g
drow2 OUT cathode2 microled area={leds2}
ichannel2 cathode2 0 pwl(0u 0 90u 0 90.100u {leds2*led_current} 110u {leds2*led_current} 110.100u 0)
rleak2 cathode2 0 1g
drow3 OUT cathode3 microled area={leds3}
ichannel3 cathode3 0 pwl(0u 0 115u 0 115.100u {leds3*led_current} 135u {leds3*led_current} 135.100u 0)
rleak3 cathode3 0 1g
drow4 OUT cathode4 microled area={leds4}
ichannel4 cathode4 0 pwl(0u 0 140u 0 140.100u {leds4*led_current} 160u {leds4*led_current} 160.100u 0)
rleak4 cathode4 0 1g

* Second buffer with SCAN left open, so its pull-ups give code 32, on the
* same rows
xopen VDD 0 VREF OUTO OUTO IBIASO
+ OPEN0 OPEN1 OPEN2 OPEN3 OPEN4 OPEN5 OPEN6 OPEN7 OPEN8 OPEN9 OPEN10 OPEN11 OPEN12 OPEN13 OPEN14
+ OPEN15 OPEN16 OPEN17 OPEN18 OPEN19 OPEN20 OPEN21 OPEN22 OPEN23 OPEN24 OPEN25 OPEN26 OPEN27 OPEN28
+ OPEN29 OPEN30 OPEN31 arkdamp
ibiaso 0 IBIASO 10u
rbiaso IBIASO 0 10meg
crailo OUTO 0 20p
ifloor2 OUTO 0 0.1m
dorow1 OUTO ocathode1 microled area={leds1}
iochannel1 ocathode1 0 pwl(0u 0 65u 0 65.100u {leds1*led_current} 85u {leds1*led_current} 85.100u 0)
roleak1 ocathode1 0 1g
dorow2 OUTO ocathode2 microled area={leds2}
iochannel2 ocathode2 0 pwl(0u 0 90u 0 90.100u {leds2*led_current} 110u {leds2*led_current} 110.100u 0)
roleak2 ocathode2 0 1g
dorow3 OUTO ocathode3 microled area={leds3}
iochannel3 ocathode3 0 pwl(0u 0 115u 0 115.100u {leds3*led_current} 135u {leds3*led_current} 135.100u 0)
roleak3 ocathode3 0 1g
dorow4 OUTO ocathode4 microled area={leds4}
iochannel4 ocathode4 0 pwl(0u 0 140u 0 140.100u {leds4*led_current} 160u {leds4*led_current} 160.100u 0)
roleak4 ocathode4 0 1g

* error against the reference, as a magnitude for the peaks
berror ERROR 0 v = v(OUT) - v(VREF)
babs ABSERROR 0 v = abs(v(OUT) - v(VREF))
berroro ERRORO 0 v = v(OUTO) - v(VREF)

.option method=gear reltol=3e-4
.control
set num_threads=1
save v(ERROR) v(ABSERROR) v(ERRORO) v(OUT) v(OUTO)
tran 100n 190u uic

* lit row ends, peaks after each code change and the error at LED turn-on
meas tran row_end0 find v(ERROR) at=59.950u
meas tran row_end1 find v(ERROR) at=84.950u
meas tran kick1 max v(ABSERROR) from=60.500u to=65u
meas tran turn_on1 find v(ERROR) at=64.950u
meas tran row_end2 find v(ERROR) at=109.950u
meas tran kick2 max v(ABSERROR) from=85.500u to=90u
meas tran turn_on2 find v(ERROR) at=89.950u
meas tran row_end3 find v(ERROR) at=134.950u
meas tran kick3 max v(ABSERROR) from=110.500u to=115u
meas tran turn_on3 find v(ERROR) at=114.950u
meas tran row_end4 find v(ERROR) at=159.950u
meas tran kick4 max v(ABSERROR) from=135.500u to=140u
meas tran turn_on4 find v(ERROR) at=139.950u
meas tran row_end5 find v(ERROR) at=184.950u
meas tran kick5 max v(ABSERROR) from=160.500u to=165u
meas tran turn_on5 find v(ERROR) at=164.950u
meas tran open_end0 find v(ERRORO) at=59.950u
meas tran open_end1 find v(ERRORO) at=84.950u
meas tran open_end2 find v(ERRORO) at=109.950u
meas tran open_end3 find v(ERRORO) at=134.950u
meas tran open_end4 find v(ERRORO) at=159.950u
meas tran open_end5 find v(ERRORO) at=184.950u
let ends = vector(6)
let kicks = vector(5)
let turn_ons = vector(5)
let open_ends = vector(6)
let ends[0] = abs(row_end0)
let ends[1] = abs(row_end1)
let ends[2] = abs(row_end2)
let ends[3] = abs(row_end3)
let ends[4] = abs(row_end4)
let ends[5] = abs(row_end5)
let kicks[0] = kick1
let kicks[1] = kick2
let kicks[2] = kick3
let kicks[3] = kick4
let kicks[4] = kick5
let turn_ons[0] = abs(turn_on1)
let turn_ons[1] = abs(turn_on2)
let turn_ons[2] = abs(turn_on3)
let turn_ons[3] = abs(turn_on4)
let turn_ons[4] = abs(turn_on5)
let open_ends[0] = abs(open_end0)
let open_ends[1] = abs(open_end1)
let open_ends[2] = abs(open_end2)
let open_ends[3] = abs(open_end3)
let open_ends[4] = abs(open_end4)
let open_ends[5] = abs(open_end5)
let error = vecmax(ends)*1000
let kick = vecmax(kicks)*1000
let turn_on = vecmax(turn_ons)*1000
let open_error = vecmax(open_ends)*1000
echo "error_mv = $&error"
echo "kick_mv = $&kick"
echo "turn_on_mv = $&turn_on"
echo "undriven_error_mv = $&open_error"
.endc
.end
