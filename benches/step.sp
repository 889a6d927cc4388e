* Load step at 8.4 nF

.include $ROOT/spice/miller_network.spice
.include $ROOT/spice/arkdamp.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/scan_driver.spice

.param vref=1.5

* power-up at code 32, then 0.1 to 5 mA in 100 ns at 100 us and back at 140 us
xsupplies VDD VREF IBIAS supplies vref={vref} rise=10u
vcode CODE 0 32
xscan VDD CODE
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 scan_driver
xdut VDD 0 VREF OUT OUT IBIAS
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 MIL FR arkdamp_core
vmiller FR MIL 0
cload OUT 0 8.4n
iload OUT 0 pwl(0 0 10u 0.1m 100u 0.1m 100.1u 5m 140u 5m 140.1u 0.1m)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(OUT) v(VREF) i(vmiller)
tran 50n 180u uic

* undershoot and settling into 10 mV of the level reached before the return
meas tran before find v(OUT) at=99.9u
meas tran lowest min v(OUT) from=100u to=140u
meas tran loaded find v(OUT) at=139.9u
let undershoot = (before - lowest)*1000
let deviation = abs(v(OUT) - loaded)
meas tran settled when deviation=10m fall=last from=100u to=139.9u
let settle = (settled - 100u)*1e6
echo "undershoot_mv = $&undershoot"
echo "settle_us = $&settle"

* return step, printed only
meas tran highest max v(OUT) from=140u to=180u
meas tran unloaded find v(OUT) at=179.9u
let overshoot = (highest - loaded)*1000
let back = abs(v(OUT) - unloaded)
meas tran returned when back=10m fall=last from=140u to=179.9u
let return_settle = (returned - 140u)*1e6
echo "return_overshoot_mv = $&overshoot"
echo "return_settle_us = $&return_settle"

* Miller current into the input stage during the step
meas tran miller_low min i(vmiller) from=99u to=180u
meas tran miller_high max i(vmiller) from=99u to=180u
meas tran miller_rest find i(vmiller) at=99u
let swing_down = (miller_rest - miller_low)*1e6
let swing_up = (miller_high - miller_rest)*1e6
echo "miller_swing_down_ua = $&swing_down"
echo "miller_swing_up_ua = $&swing_up"
wrdata step.txt v(OUT) v(VREF) i(vmiller)
.endc
.end
