* SCAN word driver

* CODE carries the code as a voltage (1 V per code). Bit i goes high above
* i + 0.5, follows VDD so that no pin rises above the supply at power-up,
* has 20 ns edges and drives its pin through 1 kOhm.
.subckt scan_driver VDD CODE SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10
+ SCAN11 SCAN12 SCAN13 SCAN14 SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23
+ SCAN24 SCAN25 SCAN26 SCAN27 SCAN28 SCAN29 SCAN30 SCAN31
bbit0 ideal0 0 v = v(VDD) * (v(CODE) > 0.5 ? 1 : 0)
aedge0 ideal0 edge0 scan_edge
rpin0 edge0 SCAN0 1k
bbit1 ideal1 0 v = v(VDD) * (v(CODE) > 1.5 ? 1 : 0)
aedge1 ideal1 edge1 scan_edge
rpin1 edge1 SCAN1 1k
bbit2 ideal2 0 v = v(VDD) * (v(CODE) > 2.5 ? 1 : 0)
aedge2 ideal2 edge2 scan_edge
rpin2 edge2 SCAN2 1k
bbit3 ideal3 0 v = v(VDD) * (v(CODE) > 3.5 ? 1 : 0)
aedge3 ideal3 edge3 scan_edge
rpin3 edge3 SCAN3 1k
bbit4 ideal4 0 v = v(VDD) * (v(CODE) > 4.5 ? 1 : 0)
aedge4 ideal4 edge4 scan_edge
rpin4 edge4 SCAN4 1k
bbit5 ideal5 0 v = v(VDD) * (v(CODE) > 5.5 ? 1 : 0)
aedge5 ideal5 edge5 scan_edge
rpin5 edge5 SCAN5 1k
bbit6 ideal6 0 v = v(VDD) * (v(CODE) > 6.5 ? 1 : 0)
aedge6 ideal6 edge6 scan_edge
rpin6 edge6 SCAN6 1k
bbit7 ideal7 0 v = v(VDD) * (v(CODE) > 7.5 ? 1 : 0)
aedge7 ideal7 edge7 scan_edge
rpin7 edge7 SCAN7 1k
bbit8 ideal8 0 v = v(VDD) * (v(CODE) > 8.5 ? 1 : 0)
aedge8 ideal8 edge8 scan_edge
rpin8 edge8 SCAN8 1k
bbit9 ideal9 0 v = v(VDD) * (v(CODE) > 9.5 ? 1 : 0)
aedge9 ideal9 edge9 scan_edge
rpin9 edge9 SCAN9 1k
bbit10 ideal10 0 v = v(VDD) * (v(CODE) > 10.5 ? 1 : 0)
aedge10 ideal10 edge10 scan_edge
rpin10 edge10 SCAN10 1k
bbit11 ideal11 0 v = v(VDD) * (v(CODE) > 11.5 ? 1 : 0)
aedge11 ideal11 edge11 scan_edge
rpin11 edge11 SCAN11 1k
bbit12 ideal12 0 v = v(VDD) * (v(CODE) > 12.5 ? 1 : 0)
aedge12 ideal12 edge12 scan_edge
rpin12 edge12 SCAN12 1k
bbit13 ideal13 0 v = v(VDD) * (v(CODE) > 13.5 ? 1 : 0)
aedge13 ideal13 edge13 scan_edge
rpin13 edge13 SCAN13 1k
bbit14 ideal14 0 v = v(VDD) * (v(CODE) > 14.5 ? 1 : 0)
aedge14 ideal14 edge14 scan_edge
rpin14 edge14 SCAN14 1k
bbit15 ideal15 0 v = v(VDD) * (v(CODE) > 15.5 ? 1 : 0)
aedge15 ideal15 edge15 scan_edge
rpin15 edge15 SCAN15 1k
bbit16 ideal16 0 v = v(VDD) * (v(CODE) > 16.5 ? 1 : 0)
aedge16 ideal16 edge16 scan_edge
rpin16 edge16 SCAN16 1k
bbit17 ideal17 0 v = v(VDD) * (v(CODE) > 17.5 ? 1 : 0)
aedge17 ideal17 edge17 scan_edge
rpin17 edge17 SCAN17 1k
bbit18 ideal18 0 v = v(VDD) * (v(CODE) > 18.5 ? 1 : 0)
aedge18 ideal18 edge18 scan_edge
rpin18 edge18 SCAN18 1k
bbit19 ideal19 0 v = v(VDD) * (v(CODE) > 19.5 ? 1 : 0)
aedge19 ideal19 edge19 scan_edge
rpin19 edge19 SCAN19 1k
bbit20 ideal20 0 v = v(VDD) * (v(CODE) > 20.5 ? 1 : 0)
aedge20 ideal20 edge20 scan_edge
rpin20 edge20 SCAN20 1k
bbit21 ideal21 0 v = v(VDD) * (v(CODE) > 21.5 ? 1 : 0)
aedge21 ideal21 edge21 scan_edge
rpin21 edge21 SCAN21 1k
bbit22 ideal22 0 v = v(VDD) * (v(CODE) > 22.5 ? 1 : 0)
aedge22 ideal22 edge22 scan_edge
rpin22 edge22 SCAN22 1k
bbit23 ideal23 0 v = v(VDD) * (v(CODE) > 23.5 ? 1 : 0)
aedge23 ideal23 edge23 scan_edge
rpin23 edge23 SCAN23 1k
bbit24 ideal24 0 v = v(VDD) * (v(CODE) > 24.5 ? 1 : 0)
aedge24 ideal24 edge24 scan_edge
rpin24 edge24 SCAN24 1k
bbit25 ideal25 0 v = v(VDD) * (v(CODE) > 25.5 ? 1 : 0)
aedge25 ideal25 edge25 scan_edge
rpin25 edge25 SCAN25 1k
bbit26 ideal26 0 v = v(VDD) * (v(CODE) > 26.5 ? 1 : 0)
aedge26 ideal26 edge26 scan_edge
rpin26 edge26 SCAN26 1k
bbit27 ideal27 0 v = v(VDD) * (v(CODE) > 27.5 ? 1 : 0)
aedge27 ideal27 edge27 scan_edge
rpin27 edge27 SCAN27 1k
bbit28 ideal28 0 v = v(VDD) * (v(CODE) > 28.5 ? 1 : 0)
aedge28 ideal28 edge28 scan_edge
rpin28 edge28 SCAN28 1k
bbit29 ideal29 0 v = v(VDD) * (v(CODE) > 29.5 ? 1 : 0)
aedge29 ideal29 edge29 scan_edge
rpin29 edge29 SCAN29 1k
bbit30 ideal30 0 v = v(VDD) * (v(CODE) > 30.5 ? 1 : 0)
aedge30 ideal30 edge30 scan_edge
rpin30 edge30 SCAN30 1k
bbit31 ideal31 0 v = v(VDD) * (v(CODE) > 31.5 ? 1 : 0)
aedge31 ideal31 edge31 scan_edge
rpin31 edge31 SCAN31 1k
.model scan_edge slew(rise_slope={vdd/20n} fall_slope={vdd/20n})
.ends
