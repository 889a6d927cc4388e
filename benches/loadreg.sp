* Load regulation

.include $ROOT/spice/miller_network.spice
.include $ROOT/spice/arkdamp.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/scan_driver.spice

.param vref=1.5

* The code does not act at DC, so one code serves. The load steps from 0 to
* 5 mA in 0.5 mA plateaus of 20 us, each read at its end, which gives the DC
* transfer without an operating-point search.
xsupplies VDD VREF IBIAS supplies vref={vref} rise=10u
vcode CODE 0 16
xscan VDD CODE
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 scan_driver
xdut VDD 0 VREF OUT OUT IBIAS
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 arkdamp
cload OUT 0 20p
iload OUT 0 pwl(0 0 60.0u 0.0m 60.1u 0.5m 80.0u 0.5m 80.1u 1.0m 100.0u 1.0m 100.1u 1.5m 120.0u 1.5m 120.1u 2.0m 140.0u 2.0m 140.1u 2.5m 160.0u 2.5m 160.1u 3.0m 180.0u 3.0m 180.1u 3.5m 200.0u 3.5m 200.1u 4.0m 220.0u 4.0m 220.1u 4.5m 240.0u 4.5m 240.1u 5.0m)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(OUT) v(VREF)

* The print step also caps the timestep. The load edges are breakpoints, so
* 100 ns steps resolve them, and the plateaus need no finer grid.
tran 100n 260u uic

* check the unloaded operating point
meas tran reference find v(VREF) at=59.9u

* read each plateau and take the largest change
meas tran level0 find v(OUT) at=59.9u
meas tran level1 find v(OUT) at=79.9u
meas tran level2 find v(OUT) at=99.9u
meas tran level3 find v(OUT) at=119.9u
meas tran level4 find v(OUT) at=139.9u
meas tran level5 find v(OUT) at=159.9u
meas tran level6 find v(OUT) at=179.9u
meas tran level7 find v(OUT) at=199.9u
meas tran level8 find v(OUT) at=219.9u
meas tran level9 find v(OUT) at=239.9u
meas tran level10 find v(OUT) at=259.9u
let levels = vector(11)
let levels[0] = level0
let levels[1] = level1
let levels[2] = level2
let levels[3] = level3
let levels[4] = level4
let levels[5] = level5
let levels[6] = level6
let levels[7] = level7
let levels[8] = level8
let levels[9] = level9
let levels[10] = level10
let error_mv = (level0 - reference)*1000
echo "dc_error_mv = $&error_mv"
let change = (vecmax(levels) - vecmin(levels))*1000
echo "loadreg_mv = $&change"
.endc
.end
