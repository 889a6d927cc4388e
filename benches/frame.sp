* Whole frame from power-up

.include $ROOT/spice/miller_network.spice
.include $ROOT/spice/arkdamp.spice
.include $ROOT/benches/lib/scan_driver.spice
.include $ROOT/benches/lib/led.spice
.include $ROOT/benches/lib/code_map.spice

* Every code once, rising. Each row lights the most LEDs whose mapped code
* does not exceed it, so codes 1 to 4 light none. Rows 0 to 16 run at 1.5 V,
* a dark row at code 0 ramps VREF to 2.7 V in 10 us, and the rest run at 2.7 V.
.param led_current=102.1u
.param leds0=0 code0=0
.param leds1=0 code1=1
.param leds2=0 code2=2
.param leds3=0 code3=3
.param leds4=0 code4=4
.param leds5=1 code5=5
.param leds6=1 code6=6
.param leds7=2 code7=7
.param leds8=3 code8=8
.param leds9=4 code9=9
.param leds10=5 code10=10
.param leds11=6 code11=11
.param leds12=7 code12=12
.param leds13=8 code13=13
.param leds14=9 code14=14
.param leds15=11 code15=15
.param leds16=12 code16=16
.param leds17=0 code17=0
.param leds18=14 code18=17
.param leds19=16 code19=18
.param leds20=17 code20=19
.param leds21=19 code21=20
.param leds22=21 code22=21
.param leds23=23 code23=22
.param leds24=25 code24=23
.param leds25=28 code25=24
.param leds26=30 code26=25
.param leds27=32 code27=26
.param leds28=35 code28=27
.param leds29=38 code29=28
.param leds30=40 code30=29
.param leds31=43 code31=30
.param leds32=46 code32=31
.param leds33=48 code33=32
.param map_violations={(led_code(leds0) > code0) + (led_code(leds1) > code1) + (led_code(leds2) > code2) + (led_code(leds3) > code3) + (led_code(leds4) > code4) + (led_code(leds5) > code5) + (led_code(leds6) > code6) + (led_code(leds7) > code7) + (led_code(leds8) > code8) + (led_code(leds9) > code9) + (led_code(leds10) > code10) + (led_code(leds11) > code11) + (led_code(leds12) > code12) + (led_code(leds13) > code13) + (led_code(leds14) > code14) + (led_code(leds15) > code15) + (led_code(leds16) > code16) + (led_code(leds17) > code17) + (led_code(leds18) > code18) + (led_code(leds19) > code19) + (led_code(leds20) > code20) + (led_code(leds21) > code21) + (led_code(leds22) > code22) + (led_code(leds23) > code23) + (led_code(leds24) > code24) + (led_code(leds25) > code25) + (led_code(leds26) > code26) + (led_code(leds27) > code27) + (led_code(leds28) > code28) + (led_code(leds29) > code29) + (led_code(leds30) > code30) + (led_code(leds31) > code31) + (led_code(leds32) > code32) + (led_code(leds33) > code33)}

* map check, read back below
vmapcheck MAPCHECK 0 {map_violations}
rmapcheck MAPCHECK 0 1meg

* supplies written out here because VREF ramps
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply VDD 1
vreference reference 0 pwl(0 1.5 467u 1.5 477u 2.7)
rreference reference VREF 1k
ibias 0 IBIAS 10u
rbias IBIAS 0 10meg

* blanking and timing as in the six-row bench
vcode CODE 0 pwl(0u {code0} 60.500u {code0} 60.520u {code1} 85.500u {code1} 85.520u {code2} 
+ 110.500u {code2} 110.520u {code3} 135.500u {code3} 135.520u {code4} 160.500u {code4} 
+ 160.520u {code5} 185.500u {code5} 185.520u {code6} 210.500u {code6} 210.520u {code7} 
+ 235.500u {code7} 235.520u {code8} 260.500u {code8} 260.520u {code9} 285.500u {code9} 
+ 285.520u {code10} 310.500u {code10} 310.520u {code11} 335.500u {code11} 
+ 335.520u {code12} 360.500u {code12} 360.520u {code13} 385.500u {code13} 
+ 385.520u {code14} 410.500u {code14} 410.520u {code15} 435.500u {code15} 
+ 435.520u {code16} 460.500u {code16} 460.520u {code17} 485.500u {code17} 
+ 485.520u {code18} 510.500u {code18} 510.520u {code19} 535.500u {code19} 
+ 535.520u {code20} 560.500u {code20} 560.520u {code21} 585.500u {code21} 
+ 585.520u {code22} 610.500u {code22} 610.520u {code23} 635.500u {code23} 
+ 635.520u {code24} 660.500u {code24} 660.520u {code25} 685.500u {code25} 
+ 685.520u {code26} 710.500u {code26} 710.520u {code27} 735.500u {code27} 
+ 735.520u {code28} 760.500u {code28} 760.520u {code29} 785.500u {code29} 
+ 785.520u {code30} 810.500u {code30} 810.520u {code31} 835.500u {code31} 
+ 835.520u {code32} 860.500u {code32} 860.520u {code33})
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

* LED rows
drow5 OUT cathode5 microled area={leds5}
ichannel5 cathode5 0 pwl(0u 0 165u 0 165.100u {leds5*led_current} 185u {leds5*led_current} 185.100u 0)
rleak5 cathode5 0 1g
drow6 OUT cathode6 microled area={leds6}
ichannel6 cathode6 0 pwl(0u 0 190u 0 190.100u {leds6*led_current} 210u {leds6*led_current} 210.100u 0)
rleak6 cathode6 0 1g
drow7 OUT cathode7 microled area={leds7}
ichannel7 cathode7 0 pwl(0u 0 215u 0 215.100u {leds7*led_current} 235u {leds7*led_current} 235.100u 0)
rleak7 cathode7 0 1g
drow8 OUT cathode8 microled area={leds8}
ichannel8 cathode8 0 pwl(0u 0 240u 0 240.100u {leds8*led_current} 260u {leds8*led_current} 260.100u 0)
rleak8 cathode8 0 1g
drow9 OUT cathode9 microled area={leds9}
ichannel9 cathode9 0 pwl(0u 0 265u 0 265.100u {leds9*led_current} 285u {leds9*led_current} 285.100u 0)
rleak9 cathode9 0 1g
drow10 OUT cathode10 microled area={leds10}
ichannel10 cathode10 0 pwl(0u 0 290u 0 290.100u {leds10*led_current} 310u {leds10*led_current} 310.100u 0)
rleak10 cathode10 0 1g
drow11 OUT cathode11 microled area={leds11}
ichannel11 cathode11 0 pwl(0u 0 315u 0 315.100u {leds11*led_current} 335u {leds11*led_current} 335.100u 0)
rleak11 cathode11 0 1g
drow12 OUT cathode12 microled area={leds12}
ichannel12 cathode12 0 pwl(0u 0 340u 0 340.100u {leds12*led_current} 360u {leds12*led_current} 360.100u 0)
rleak12 cathode12 0 1g
drow13 OUT cathode13 microled area={leds13}
ichannel13 cathode13 0 pwl(0u 0 365u 0 365.100u {leds13*led_current} 385u {leds13*led_current} 385.100u 0)
rleak13 cathode13 0 1g
drow14 OUT cathode14 microled area={leds14}
ichannel14 cathode14 0 pwl(0u 0 390u 0 390.100u {leds14*led_current} 410u {leds14*led_current} 410.100u 0)
rleak14 cathode14 0 1g
drow15 OUT cathode15 microled area={leds15}
ichannel15 cathode15 0 pwl(0u 0 415u 0 415.100u {leds15*led_current} 435u {leds15*led_current} 435.100u 0)
rleak15 cathode15 0 1g
drow16 OUT cathode16 microled area={leds16}
ichannel16 cathode16 0 pwl(0u 0 440u 0 440.100u {leds16*led_current} 460u {leds16*led_current} 460.100u 0)
rleak16 cathode16 0 1g
drow18 OUT cathode18 microled area={leds18}
ichannel18 cathode18 0 pwl(0u 0 490u 0 490.100u {leds18*led_current} 510u {leds18*led_current} 510.100u 0)
rleak18 cathode18 0 1g
drow19 OUT cathode19 microled area={leds19}
ichannel19 cathode19 0 pwl(0u 0 515u 0 515.100u {leds19*led_current} 535u {leds19*led_current} 535.100u 0)
rleak19 cathode19 0 1g
drow20 OUT cathode20 microled area={leds20}
ichannel20 cathode20 0 pwl(0u 0 540u 0 540.100u {leds20*led_current} 560u {leds20*led_current} 560.100u 0)
rleak20 cathode20 0 1g
drow21 OUT cathode21 microled area={leds21}
ichannel21 cathode21 0 pwl(0u 0 565u 0 565.100u {leds21*led_current} 585u {leds21*led_current} 585.100u 0)
rleak21 cathode21 0 1g
drow22 OUT cathode22 microled area={leds22}
ichannel22 cathode22 0 pwl(0u 0 590u 0 590.100u {leds22*led_current} 610u {leds22*led_current} 610.100u 0)
rleak22 cathode22 0 1g
drow23 OUT cathode23 microled area={leds23}
ichannel23 cathode23 0 pwl(0u 0 615u 0 615.100u {leds23*led_current} 635u {leds23*led_current} 635.100u 0)
rleak23 cathode23 0 1g
drow24 OUT cathode24 microled area={leds24}
ichannel24 cathode24 0 pwl(0u 0 640u 0 640.100u {leds24*led_current} 660u {leds24*led_current} 660.100u 0)
rleak24 cathode24 0 1g
drow25 OUT cathode25 microled area={leds25}
ichannel25 cathode25 0 pwl(0u 0 665u 0 665.100u {leds25*led_current} 685u {leds25*led_current} 685.100u 0)
rleak25 cathode25 0 1g
drow26 OUT cathode26 microled area={leds26}
ichannel26 cathode26 0 pwl(0u 0 690u 0 690.100u {leds26*led_current} 710u {leds26*led_current} 710.100u 0)
rleak26 cathode26 0 1g
drow27 OUT cathode27 microled area={leds27}
ichannel27 cathode27 0 pwl(0u 0 715u 0 715.100u {leds27*led_current} 735u {leds27*led_current} 735.100u 0)
rleak27 cathode27 0 1g
drow28 OUT cathode28 microled area={leds28}
ichannel28 cathode28 0 pwl(0u 0 740u 0 740.100u {leds28*led_current} 760u {leds28*led_current} 760.100u 0)
rleak28 cathode28 0 1g
drow29 OUT cathode29 microled area={leds29}
ichannel29 cathode29 0 pwl(0u 0 765u 0 765.100u {leds29*led_current} 785u {leds29*led_current} 785.100u 0)
rleak29 cathode29 0 1g
drow30 OUT cathode30 microled area={leds30}
ichannel30 cathode30 0 pwl(0u 0 790u 0 790.100u {leds30*led_current} 810u {leds30*led_current} 810.100u 0)
rleak30 cathode30 0 1g
drow31 OUT cathode31 microled area={leds31}
ichannel31 cathode31 0 pwl(0u 0 815u 0 815.100u {leds31*led_current} 835u {leds31*led_current} 835.100u 0)
rleak31 cathode31 0 1g
drow32 OUT cathode32 microled area={leds32}
ichannel32 cathode32 0 pwl(0u 0 840u 0 840.100u {leds32*led_current} 860u {leds32*led_current} 860.100u 0)
rleak32 cathode32 0 1g
drow33 OUT cathode33 microled area={leds33}
ichannel33 cathode33 0 pwl(0u 0 865u 0 865.100u {leds33*led_current} 885u {leds33*led_current} 885.100u 0)
rleak33 cathode33 0 1g

berror ERROR 0 v = v(OUT) - v(VREF)
babs ABSERROR 0 v = abs(v(OUT) - v(VREF))

.option method=gear reltol=3e-4
.control
set num_threads=1
save v(ERROR) v(ABSERROR) v(OUT) v(MAPCHECK)
tran 200n 890u 0 400n uic

* every row's code must be at least the one its load maps to
let violations = v(MAPCHECK)[0]
echo "map_violations = $&violations"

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
meas tran row_end6 find v(ERROR) at=209.950u
meas tran kick6 max v(ABSERROR) from=185.500u to=190u
meas tran turn_on6 find v(ERROR) at=189.950u
meas tran row_end7 find v(ERROR) at=234.950u
meas tran kick7 max v(ABSERROR) from=210.500u to=215u
meas tran turn_on7 find v(ERROR) at=214.950u
meas tran row_end8 find v(ERROR) at=259.950u
meas tran kick8 max v(ABSERROR) from=235.500u to=240u
meas tran turn_on8 find v(ERROR) at=239.950u
meas tran row_end9 find v(ERROR) at=284.950u
meas tran kick9 max v(ABSERROR) from=260.500u to=265u
meas tran turn_on9 find v(ERROR) at=264.950u
meas tran row_end10 find v(ERROR) at=309.950u
meas tran kick10 max v(ABSERROR) from=285.500u to=290u
meas tran turn_on10 find v(ERROR) at=289.950u
meas tran row_end11 find v(ERROR) at=334.950u
meas tran kick11 max v(ABSERROR) from=310.500u to=315u
meas tran turn_on11 find v(ERROR) at=314.950u
meas tran row_end12 find v(ERROR) at=359.950u
meas tran kick12 max v(ABSERROR) from=335.500u to=340u
meas tran turn_on12 find v(ERROR) at=339.950u
meas tran row_end13 find v(ERROR) at=384.950u
meas tran kick13 max v(ABSERROR) from=360.500u to=365u
meas tran turn_on13 find v(ERROR) at=364.950u
meas tran row_end14 find v(ERROR) at=409.950u
meas tran kick14 max v(ABSERROR) from=385.500u to=390u
meas tran turn_on14 find v(ERROR) at=389.950u
meas tran row_end15 find v(ERROR) at=434.950u
meas tran kick15 max v(ABSERROR) from=410.500u to=415u
meas tran turn_on15 find v(ERROR) at=414.950u
meas tran row_end16 find v(ERROR) at=459.950u
meas tran kick16 max v(ABSERROR) from=435.500u to=440u
meas tran turn_on16 find v(ERROR) at=439.950u
meas tran row_end17 find v(ERROR) at=484.950u
meas tran kick17 max v(ABSERROR) from=460.500u to=465u
meas tran turn_on17 find v(ERROR) at=464.950u
meas tran row_end18 find v(ERROR) at=509.950u
meas tran kick18 max v(ABSERROR) from=485.500u to=490u
meas tran turn_on18 find v(ERROR) at=489.950u
meas tran row_end19 find v(ERROR) at=534.950u
meas tran kick19 max v(ABSERROR) from=510.500u to=515u
meas tran turn_on19 find v(ERROR) at=514.950u
meas tran row_end20 find v(ERROR) at=559.950u
meas tran kick20 max v(ABSERROR) from=535.500u to=540u
meas tran turn_on20 find v(ERROR) at=539.950u
meas tran row_end21 find v(ERROR) at=584.950u
meas tran kick21 max v(ABSERROR) from=560.500u to=565u
meas tran turn_on21 find v(ERROR) at=564.950u
meas tran row_end22 find v(ERROR) at=609.950u
meas tran kick22 max v(ABSERROR) from=585.500u to=590u
meas tran turn_on22 find v(ERROR) at=589.950u
meas tran row_end23 find v(ERROR) at=634.950u
meas tran kick23 max v(ABSERROR) from=610.500u to=615u
meas tran turn_on23 find v(ERROR) at=614.950u
meas tran row_end24 find v(ERROR) at=659.950u
meas tran kick24 max v(ABSERROR) from=635.500u to=640u
meas tran turn_on24 find v(ERROR) at=639.950u
meas tran row_end25 find v(ERROR) at=684.950u
meas tran kick25 max v(ABSERROR) from=660.500u to=665u
meas tran turn_on25 find v(ERROR) at=664.950u
meas tran row_end26 find v(ERROR) at=709.950u
meas tran kick26 max v(ABSERROR) from=685.500u to=690u
meas tran turn_on26 find v(ERROR) at=689.950u
meas tran row_end27 find v(ERROR) at=734.950u
meas tran kick27 max v(ABSERROR) from=710.500u to=715u
meas tran turn_on27 find v(ERROR) at=714.950u
meas tran row_end28 find v(ERROR) at=759.950u
meas tran kick28 max v(ABSERROR) from=735.500u to=740u
meas tran turn_on28 find v(ERROR) at=739.950u
meas tran row_end29 find v(ERROR) at=784.950u
meas tran kick29 max v(ABSERROR) from=760.500u to=765u
meas tran turn_on29 find v(ERROR) at=764.950u
meas tran row_end30 find v(ERROR) at=809.950u
meas tran kick30 max v(ABSERROR) from=785.500u to=790u
meas tran turn_on30 find v(ERROR) at=789.950u
meas tran row_end31 find v(ERROR) at=834.950u
meas tran kick31 max v(ABSERROR) from=810.500u to=815u
meas tran turn_on31 find v(ERROR) at=814.950u
meas tran row_end32 find v(ERROR) at=859.950u
meas tran kick32 max v(ABSERROR) from=835.500u to=840u
meas tran turn_on32 find v(ERROR) at=839.950u
meas tran row_end33 find v(ERROR) at=884.950u
meas tran kick33 max v(ABSERROR) from=860.500u to=865u
meas tran turn_on33 find v(ERROR) at=864.950u
let ends = vector(34)
let kicks = vector(33)
let turn_ons = vector(33)
let ends[0] = abs(row_end0)
let ends[1] = abs(row_end1)
let ends[2] = abs(row_end2)
let ends[3] = abs(row_end3)
let ends[4] = abs(row_end4)
let ends[5] = abs(row_end5)
let ends[6] = abs(row_end6)
let ends[7] = abs(row_end7)
let ends[8] = abs(row_end8)
let ends[9] = abs(row_end9)
let ends[10] = abs(row_end10)
let ends[11] = abs(row_end11)
let ends[12] = abs(row_end12)
let ends[13] = abs(row_end13)
let ends[14] = abs(row_end14)
let ends[15] = abs(row_end15)
let ends[16] = abs(row_end16)
let ends[17] = abs(row_end17)
let ends[18] = abs(row_end18)
let ends[19] = abs(row_end19)
let ends[20] = abs(row_end20)
let ends[21] = abs(row_end21)
let ends[22] = abs(row_end22)
let ends[23] = abs(row_end23)
let ends[24] = abs(row_end24)
let ends[25] = abs(row_end25)
let ends[26] = abs(row_end26)
let ends[27] = abs(row_end27)
let ends[28] = abs(row_end28)
let ends[29] = abs(row_end29)
let ends[30] = abs(row_end30)
let ends[31] = abs(row_end31)
let ends[32] = abs(row_end32)
let ends[33] = abs(row_end33)
let kicks[0] = kick1
let kicks[1] = kick2
let kicks[2] = kick3
let kicks[3] = kick4
let kicks[4] = kick5
let kicks[5] = kick6
let kicks[6] = kick7
let kicks[7] = kick8
let kicks[8] = kick9
let kicks[9] = kick10
let kicks[10] = kick11
let kicks[11] = kick12
let kicks[12] = kick13
let kicks[13] = kick14
let kicks[14] = kick15
let kicks[15] = kick16
let kicks[16] = kick17
let kicks[17] = kick18
let kicks[18] = kick19
let kicks[19] = kick20
let kicks[20] = kick21
let kicks[21] = kick22
let kicks[22] = kick23
let kicks[23] = kick24
let kicks[24] = kick25
let kicks[25] = kick26
let kicks[26] = kick27
let kicks[27] = kick28
let kicks[28] = kick29
let kicks[29] = kick30
let kicks[30] = kick31
let kicks[31] = kick32
let kicks[32] = kick33
let turn_ons[0] = abs(turn_on1)
let turn_ons[1] = abs(turn_on2)
let turn_ons[2] = abs(turn_on3)
let turn_ons[3] = abs(turn_on4)
let turn_ons[4] = abs(turn_on5)
let turn_ons[5] = abs(turn_on6)
let turn_ons[6] = abs(turn_on7)
let turn_ons[7] = abs(turn_on8)
let turn_ons[8] = abs(turn_on9)
let turn_ons[9] = abs(turn_on10)
let turn_ons[10] = abs(turn_on11)
let turn_ons[11] = abs(turn_on12)
let turn_ons[12] = abs(turn_on13)
let turn_ons[13] = abs(turn_on14)
let turn_ons[14] = abs(turn_on15)
let turn_ons[15] = abs(turn_on16)
let turn_ons[16] = abs(turn_on17)
let turn_ons[17] = abs(turn_on18)
let turn_ons[18] = abs(turn_on19)
let turn_ons[19] = abs(turn_on20)
let turn_ons[20] = abs(turn_on21)
let turn_ons[21] = abs(turn_on22)
let turn_ons[22] = abs(turn_on23)
let turn_ons[23] = abs(turn_on24)
let turn_ons[24] = abs(turn_on25)
let turn_ons[25] = abs(turn_on26)
let turn_ons[26] = abs(turn_on27)
let turn_ons[27] = abs(turn_on28)
let turn_ons[28] = abs(turn_on29)
let turn_ons[29] = abs(turn_on30)
let turn_ons[30] = abs(turn_on31)
let turn_ons[31] = abs(turn_on32)
let turn_ons[32] = abs(turn_on33)
let error = vecmax(ends)*1000
let kick = vecmax(kicks)*1000
let turn_on = vecmax(turn_ons)*1000
echo "error_mv = $&error"
echo "kick_mv = $&kick"
echo "turn_on_mv = $&turn_on"
.endc
.end
