* Quiescent current

.include $ROOT/spice/miller_network.spice
.include $ROOT/spice/arkdamp.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/scan_driver.spice

* buffer with no load at code 0, where every SCAN pull-up conducts
xsupplies VDD VREF IBIAS supplies vref=1.5 rise=10u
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

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(OUT) i(v.xsupplies.vsupply)
tran 100n 80u uic

* VDD current after settling, plus the bench's 10 uA into IBIAS
meas tran supply avg i(v.xsupplies.vsupply) from=60u to=80u
let iq = -supply*1e6 + 10
echo "iq_ua = $&iq"
.endc
.end
