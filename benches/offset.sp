* Input offset

.include $ROOT/spice/miller_network.spice
.include $ROOT/spice/arkdamp.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/scan_driver.spice

.param vref=1.5

* unity-gain buffer at 1 mA and code 16
xsupplies VDD VREF IBIAS supplies vref={vref}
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
iload OUT 0 1m

.option method=gear reltol=1e-4
.control
set num_threads=1

* Settle by a transient from zero, since Newton from zero does not converge
* here. The power-on hold lets go about 20 us in, and at this load the rail
* is within 1 uV of its value at 100 us by 60 us at typical, where the
* samples run.
optran 0 0 0 100n 60u 0
op
let offset = (v(OUT) - v(VREF))*1000
echo "vos_mv = $&offset"
.endc
.end
