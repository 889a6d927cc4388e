* SCAN word driver

* CODE carries the code as a voltage (1 V per code). Bit i goes high above
* i + 0.5, follows VDD so that no pin rises above the supply at power-up,
* has 20 ns edges (10 to 90%) and drives its pin through 1 kOhm. The edges
* come from an RC of 9 ns, because XSPICE slew models stalled the long
* transients with a timestep too small at ff_hot.
.subckt scan_driver VDD CODE SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10
+ SCAN11 SCAN12 SCAN13 SCAN14 SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23
+ SCAN24 SCAN25 SCAN26 SCAN27 SCAN28 SCAN29 SCAN30 SCAN31
bbit0 ideal0 0 v = v(VDD) * (v(CODE) > 0.5 ? 1 : 0)
redge0 ideal0 edge0 4.5k
cedge0 edge0 0 2p
rpin0 edge0 SCAN0 1k
bbit1 ideal1 0 v = v(VDD) * (v(CODE) > 1.5 ? 1 : 0)
redge1 ideal1 edge1 4.5k
cedge1 edge1 0 2p
rpin1 edge1 SCAN1 1k
bbit2 ideal2 0 v = v(VDD) * (v(CODE) > 2.5 ? 1 : 0)
redge2 ideal2 edge2 4.5k
cedge2 edge2 0 2p
rpin2 edge2 SCAN2 1k
bbit3 ideal3 0 v = v(VDD) * (v(CODE) > 3.5 ? 1 : 0)
redge3 ideal3 edge3 4.5k
cedge3 edge3 0 2p
rpin3 edge3 SCAN3 1k
bbit4 ideal4 0 v = v(VDD) * (v(CODE) > 4.5 ? 1 : 0)
redge4 ideal4 edge4 4.5k
cedge4 edge4 0 2p
rpin4 edge4 SCAN4 1k
bbit5 ideal5 0 v = v(VDD) * (v(CODE) > 5.5 ? 1 : 0)
redge5 ideal5 edge5 4.5k
cedge5 edge5 0 2p
rpin5 edge5 SCAN5 1k
bbit6 ideal6 0 v = v(VDD) * (v(CODE) > 6.5 ? 1 : 0)
redge6 ideal6 edge6 4.5k
cedge6 edge6 0 2p
rpin6 edge6 SCAN6 1k
bbit7 ideal7 0 v = v(VDD) * (v(CODE) > 7.5 ? 1 : 0)
redge7 ideal7 edge7 4.5k
cedge7 edge7 0 2p
rpin7 edge7 SCAN7 1k
bbit8 ideal8 0 v = v(VDD) * (v(CODE) > 8.5 ? 1 : 0)
redge8 ideal8 edge8 4.5k
cedge8 edge8 0 2p
rpin8 edge8 SCAN8 1k
bbit9 ideal9 0 v = v(VDD) * (v(CODE) > 9.5 ? 1 : 0)
redge9 ideal9 edge9 4.5k
cedge9 edge9 0 2p
rpin9 edge9 SCAN9 1k
bbit10 ideal10 0 v = v(VDD) * (v(CODE) > 10.5 ? 1 : 0)
redge10 ideal10 edge10 4.5k
cedge10 edge10 0 2p
rpin10 edge10 SCAN10 1k
bbit11 ideal11 0 v = v(VDD) * (v(CODE) > 11.5 ? 1 : 0)
redge11 ideal11 edge11 4.5k
cedge11 edge11 0 2p
rpin11 edge11 SCAN11 1k
bbit12 ideal12 0 v = v(VDD) * (v(CODE) > 12.5 ? 1 : 0)
redge12 ideal12 edge12 4.5k
cedge12 edge12 0 2p
rpin12 edge12 SCAN12 1k
bbit13 ideal13 0 v = v(VDD) * (v(CODE) > 13.5 ? 1 : 0)
redge13 ideal13 edge13 4.5k
cedge13 edge13 0 2p
rpin13 edge13 SCAN13 1k
bbit14 ideal14 0 v = v(VDD) * (v(CODE) > 14.5 ? 1 : 0)
redge14 ideal14 edge14 4.5k
cedge14 edge14 0 2p
rpin14 edge14 SCAN14 1k
bbit15 ideal15 0 v = v(VDD) * (v(CODE) > 15.5 ? 1 : 0)
redge15 ideal15 edge15 4.5k
cedge15 edge15 0 2p
rpin15 edge15 SCAN15 1k
bbit16 ideal16 0 v = v(VDD) * (v(CODE) > 16.5 ? 1 : 0)
redge16 ideal16 edge16 4.5k
cedge16 edge16 0 2p
rpin16 edge16 SCAN16 1k
bbit17 ideal17 0 v = v(VDD) * (v(CODE) > 17.5 ? 1 : 0)
redge17 ideal17 edge17 4.5k
cedge17 edge17 0 2p
rpin17 edge17 SCAN17 1k
bbit18 ideal18 0 v = v(VDD) * (v(CODE) > 18.5 ? 1 : 0)
redge18 ideal18 edge18 4.5k
cedge18 edge18 0 2p
rpin18 edge18 SCAN18 1k
bbit19 ideal19 0 v = v(VDD) * (v(CODE) > 19.5 ? 1 : 0)
redge19 ideal19 edge19 4.5k
cedge19 edge19 0 2p
rpin19 edge19 SCAN19 1k
bbit20 ideal20 0 v = v(VDD) * (v(CODE) > 20.5 ? 1 : 0)
redge20 ideal20 edge20 4.5k
cedge20 edge20 0 2p
rpin20 edge20 SCAN20 1k
bbit21 ideal21 0 v = v(VDD) * (v(CODE) > 21.5 ? 1 : 0)
redge21 ideal21 edge21 4.5k
cedge21 edge21 0 2p
rpin21 edge21 SCAN21 1k
bbit22 ideal22 0 v = v(VDD) * (v(CODE) > 22.5 ? 1 : 0)
redge22 ideal22 edge22 4.5k
cedge22 edge22 0 2p
rpin22 edge22 SCAN22 1k
bbit23 ideal23 0 v = v(VDD) * (v(CODE) > 23.5 ? 1 : 0)
redge23 ideal23 edge23 4.5k
cedge23 edge23 0 2p
rpin23 edge23 SCAN23 1k
bbit24 ideal24 0 v = v(VDD) * (v(CODE) > 24.5 ? 1 : 0)
redge24 ideal24 edge24 4.5k
cedge24 edge24 0 2p
rpin24 edge24 SCAN24 1k
bbit25 ideal25 0 v = v(VDD) * (v(CODE) > 25.5 ? 1 : 0)
redge25 ideal25 edge25 4.5k
cedge25 edge25 0 2p
rpin25 edge25 SCAN25 1k
bbit26 ideal26 0 v = v(VDD) * (v(CODE) > 26.5 ? 1 : 0)
redge26 ideal26 edge26 4.5k
cedge26 edge26 0 2p
rpin26 edge26 SCAN26 1k
bbit27 ideal27 0 v = v(VDD) * (v(CODE) > 27.5 ? 1 : 0)
redge27 ideal27 edge27 4.5k
cedge27 edge27 0 2p
rpin27 edge27 SCAN27 1k
bbit28 ideal28 0 v = v(VDD) * (v(CODE) > 28.5 ? 1 : 0)
redge28 ideal28 edge28 4.5k
cedge28 edge28 0 2p
rpin28 edge28 SCAN28 1k
bbit29 ideal29 0 v = v(VDD) * (v(CODE) > 29.5 ? 1 : 0)
redge29 ideal29 edge29 4.5k
cedge29 edge29 0 2p
rpin29 edge29 SCAN29 1k
bbit30 ideal30 0 v = v(VDD) * (v(CODE) > 30.5 ? 1 : 0)
redge30 ideal30 edge30 4.5k
cedge30 edge30 0 2p
rpin30 edge30 SCAN30 1k
bbit31 ideal31 0 v = v(VDD) * (v(CODE) > 31.5 ? 1 : 0)
redge31 ideal31 edge31 4.5k
cedge31 edge31 0 2p
rpin31 edge31 SCAN31 1k
.ends
