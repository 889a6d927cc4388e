* Device voltage stress

.include $ROOT/spice/miller_network.spice
.include $ROOT/spice/arkdamp.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/scan_driver.spice
.include $ROOT/benches/lib/led.spice
.include $ROOT/benches/lib/code_map.spice

* Power-up with the rail at 2.7 V, then full-swing code changes (0 to 32
* and back, twice) and full-row load steps of 48 LEDs.
.param led_current=102.1u
.param leds0=0 code0={led_code(leds0)}
.param leds1=48 code1={led_code(leds1)}
.param leds2=0 code2={led_code(leds2)}
.param leds3=48 code3={led_code(leds3)}
.param leds4=0 code4={led_code(leds4)}
xsupplies VDD VREF IBIAS supplies vref=2.7 rise=10u
vcode CODE 0 pwl(0u {code0} 80.500u {code0} 80.520u {code1} 105.500u {code1} 105.520u {code2} 
+ 130.500u {code2} 130.520u {code3} 155.500u {code3} 155.520u {code4})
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
drow1 OUT cathode1 microled area={leds1}
ichannel1 cathode1 0 pwl(0u 0 85u 0 85.100u {leds1*led_current} 105u {leds1*led_current} 105.100u 0)
rleak1 cathode1 0 1g
drow3 OUT cathode3 microled area={leds3}
ichannel3 cathode3 0 pwl(0u 0 135u 0 135.100u {leds3*led_current} 155u {leds3*led_current} 155.100u 0)
rleak3 cathode3 0 1g

.option method=gear reltol=3e-4
.control
set num_threads=1
set filetype=binary
tran 20n 180u uic
write stress.raw
.endc
.end
