* Start-up from a dark rail

.include $ROOT/spice/miller_network.spice
.include $ROOT/spice/arkdamp.spice

* A dark row carries only LED leakage, so the load current is 0 unless a row
* sets it. Nothing but the buffer then pulls down a rail that power-up has
* pushed up.
.param vref=1.5 ramp=1u iload=0

* VDD rises from t_start to t_up, IBIAS arrives 50 us after t_up, and the
* row controller drives the word 100 us after that
.param t_start=5u t_up={t_start+ramp} t_bias={t_up+50u} t_drive={t_bias+100u}
.param t_stop={t_drive+30u}
.csparam t_start={t_start} t_up={t_up} t_bias={t_bias} t_drive={t_drive} t_stop={t_stop}

* power the buffer, with VREF up before VDD
vsupply supply 0 pwl(0 0 {t_start} 0 {t_up} {vdd})
rsupply supply VDD 1
vreference reference 0 {vref}
rreference reference VREF 1k
ibias 0 IBIAS pwl(0 0 {t_bias} 0 {t_bias+1u} 10u)
rbias IBIAS 0 10meg

* Leave the SCAN pins open until t_drive. The controller then takes them at
* the level that the pull-ups left and pulls them to code 0 with 20 ns edges.
venable ENABLE 0 pwl(0 0 {t_drive} 0 {t_drive+1n} 1)
vdrive DRIVE 0 pwl(0 {vdd} {t_drive+100n} {vdd} {t_drive+120n} 0)
.model pin_enable sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
.subckt scan_pin DRIVE ENABLE SCAN
sopen DRIVE EDGE ENABLE 0 pin_enable
rpin EDGE SCAN 1k
.ends
xpin0 DRIVE ENABLE SCAN0 scan_pin
xpin1 DRIVE ENABLE SCAN1 scan_pin
xpin2 DRIVE ENABLE SCAN2 scan_pin
xpin3 DRIVE ENABLE SCAN3 scan_pin
xpin4 DRIVE ENABLE SCAN4 scan_pin
xpin5 DRIVE ENABLE SCAN5 scan_pin
xpin6 DRIVE ENABLE SCAN6 scan_pin
xpin7 DRIVE ENABLE SCAN7 scan_pin
xpin8 DRIVE ENABLE SCAN8 scan_pin
xpin9 DRIVE ENABLE SCAN9 scan_pin
xpin10 DRIVE ENABLE SCAN10 scan_pin
xpin11 DRIVE ENABLE SCAN11 scan_pin
xpin12 DRIVE ENABLE SCAN12 scan_pin
xpin13 DRIVE ENABLE SCAN13 scan_pin
xpin14 DRIVE ENABLE SCAN14 scan_pin
xpin15 DRIVE ENABLE SCAN15 scan_pin
xpin16 DRIVE ENABLE SCAN16 scan_pin
xpin17 DRIVE ENABLE SCAN17 scan_pin
xpin18 DRIVE ENABLE SCAN18 scan_pin
xpin19 DRIVE ENABLE SCAN19 scan_pin
xpin20 DRIVE ENABLE SCAN20 scan_pin
xpin21 DRIVE ENABLE SCAN21 scan_pin
xpin22 DRIVE ENABLE SCAN22 scan_pin
xpin23 DRIVE ENABLE SCAN23 scan_pin
xpin24 DRIVE ENABLE SCAN24 scan_pin
xpin25 DRIVE ENABLE SCAN25 scan_pin
xpin26 DRIVE ENABLE SCAN26 scan_pin
xpin27 DRIVE ENABLE SCAN27 scan_pin
xpin28 DRIVE ENABLE SCAN28 scan_pin
xpin29 DRIVE ENABLE SCAN29 scan_pin
xpin30 DRIVE ENABLE SCAN30 scan_pin
xpin31 DRIVE ENABLE SCAN31 scan_pin

* buffer with FB tied to OUT at the load
xdut VDD 0 VREF OUT OUT IBIAS
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 arkdamp
cload OUT 0 20p
iload OUT 0 {iload}

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(OUT) v(VREF) v(VDD)

* run from every node at zero
tran 50n $&t_stop 0 500n uic

* find where VDD passes VREF
meas tran t_pass when v(VDD)=v(VREF) rise=1

* measure the distance from VREF once VDD has passed it, and the rise above
let deviation = abs(v(OUT) - v(VREF))
let above = v(OUT) - v(VREF)
meas tran excursion max deviation from=$&t_pass to=$&t_stop
meas tran highest max above from=$&t_pass to=$&t_stop
let excursion_mv = excursion*1000
let overshoot_mv = highest*1000
echo "excursion_mv = $&excursion_mv"
echo "overshoot_mv = $&overshoot_mv"

* find the rail peak and its time after VDD starts to rise
meas tran rail_peak max v(OUT) from=0 to=$&t_stop
meas tran rail_peak_at max_at v(OUT) from=0 to=$&t_stop
let peak_v = rail_peak
let peak_us = (rail_peak_at - t_start)*1e6
echo "rail_peak_v = $&peak_v"
echo "rail_peak_us = $&peak_us"

* measure settling into 10 mV with the word open, from VDD up and from IBIAS
meas tran settled when deviation=10m fall=last from=$&t_up to=$&t_drive
let settle_us = (settled - t_up)*1e6
let bias_settle_us = (settled - t_bias)*1e6
echo "settle_us = $&settle_us"
echo "bias_settle_us = $&bias_settle_us"

* drive the word to code 0 on the settled rail
meas tran drive_kick max deviation from=$&t_drive to=$&t_stop
let t_end = t_stop - 100n
meas tran rail_end find above at=$&t_end
let drive_kick_mv = drive_kick*1000
let end_error_mv = rail_end*1000
echo "drive_kick_mv = $&drive_kick_mv"
echo "end_error_mv = $&end_error_mv"
.endc
.end
