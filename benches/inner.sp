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
vcode CODE 0 {scan_code}

* Twin in closed loop. Its output holds FB of the measured copies at the
* right DC level with no AC, which opens the outer loop there. A huge L and C
* would do the same but keep the transient operating point from settling.
xsuppliest VDDT VREFT IBIAST supplies vref={vref}
xscant VDDT CODE
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29
+ T30 T31
+ scan_driver
xtwin VDDT 0 VREFT OUTT OUTT IBIAST
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29
+ T30 T31
+ arkdamp
cloadt OUTT 0 {cload}
iloadt OUTT 0 {iload}

* Two measured copies, each with the Miller current broken where it enters
* the input stage: copy V takes the voltage injection and copy I the current
* injection, so one ac sweep and one operating point serve both. Each copy
* has its own supplies, since a shared VDD or VREF would couple the copies.
xsuppliesv VDDV VREFV IBIASV supplies vref={vref}
xscanv VDDV CODE
+ V0 V1 V2 V3 V4 V5 V6 V7 V8 V9 V10 V11 V12 V13 V14
+ V15 V16 V17 V18 V19 V20 V21 V22 V23 V24 V25 V26 V27 V28 V29
+ V30 V31
+ scan_driver
efeedbackv FBV 0 OUTT 0 1
xdutv VDDV 0 VREFV FBV OUTV IBIASV
+ V0 V1 V2 V3 V4 V5 V6 V7 V8 V9 V10 V11 V12 V13 V14
+ V15 V16 V17 V18 V19 V20 V21 V22 V23 V24 V25 V26 V27 V28 V29
+ V30 V31
+ MILV FRV arkdamp_core
vprobev FRV MILV dc 0 ac 1
cloadv OUTV 0 {cload}
iloadv OUTV 0 {iload}

xsuppliesi VDDI VREFI IBIASI supplies vref={vref}
xscani VDDI CODE
+ I0 I1 I2 I3 I4 I5 I6 I7 I8 I9 I10 I11 I12 I13 I14
+ I15 I16 I17 I18 I19 I20 I21 I22 I23 I24 I25 I26 I27 I28 I29
+ I30 I31
+ scan_driver
efeedbacki FBI 0 OUTT 0 1
xduti VDDI 0 VREFI FBI OUTI IBIASI
+ I0 I1 I2 I3 I4 I5 I6 I7 I8 I9 I10 I11 I12 I13 I14
+ I15 I16 I17 I18 I19 I20 I21 I22 I23 I24 I25 I26 I27 I28 I29
+ I30 I31
+ MILI FRI arkdamp_core
vprobei FRI MILI dc 0 ac 0
iprobei 0 FRI dc 0 ac 1
cloadi OUTI 0 {cload}
iloadi OUTI 0 {iload}

* keepopinfo saves the operating point that the ac analysis finds
.option method=gear reltol=1e-4 keepopinfo
.control
set num_threads=1

* Settle by a 60 us transient from zero, since Newton from zero does not
* converge here. The power-on hold lets go about 20 us in, and by 60 us the
* rail is within 0.4 mV of VREF at every load point (pm prints it as
* dc_error_mv). At reltol 1e-3, or with trtol 30, the transient fails with
* too small a timestep at tt at 20 pF.
* The ac sweep reruns it, so there is one.
optran 0 0 0 100n 60u 0
ac dec 30 1k 300meg

* two-injection return ratio (voltage, then current injection)
let return_v = -v(MILV)/v(FRV)
let driven = -i(vprobei)
let return_i = -driven/(driven + 1)
let loop_gain = (return_v*return_i - 1)/(2 + return_v + return_i)
wrdata loop.txt loop_gain

* check the operating point of the sweep against the twin
setplot op1
let twin_mv = (v(OUTV) - v(OUTT))*1000
echo "twin_error_mv = $&twin_mv"
let twin_mv = (v(OUTI) - v(OUTT))*1000
echo "twin_error_current_mv = $&twin_mv"
.endc
.end
