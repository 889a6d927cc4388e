* Whole frame from power-up

.include $ROOT/spice/miller_network.spice
.include $ROOT/spice/arkdamp.spice
.include $ROOT/benches/lib/scan_driver.spice
.include $ROOT/benches/lib/led.spice
.include $ROOT/benches/lib/code_map.spice
.include $ROOT/benches/lib/matrix.spice

* Every code once, rising. Each row lights the most LEDs whose mapped code
* does not exceed it, so codes 1 to 4 light none. Rows 0 to 16 run at 1.5 V,
* a slot at code 0 with every row switch open ramps VREF to 2.7 V in 10 us,
* and the rest run at 2.7 V.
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

* row timing as in the six-row bench
.param t_lit=20u t_row={t_lit+t_blank}
.param end0=60u end1={end0+t_row} end2={end1+t_row} end3={end2+t_row} end4={end3+t_row} end5={end4+t_row}
+ end6={end5+t_row} end7={end6+t_row} end8={end7+t_row} end9={end8+t_row} end10={end9+t_row} end11={end10+t_row}
+ end12={end11+t_row} end13={end12+t_row} end14={end13+t_row} end15={end14+t_row} end16={end15+t_row} end17={end16+t_row}
+ end18={end17+t_row} end19={end18+t_row} end20={end19+t_row} end21={end20+t_row} end22={end21+t_row} end23={end22+t_row}
+ end24={end23+t_row} end25={end24+t_row} end26={end25+t_row} end27={end26+t_row} end28={end27+t_row} end29={end28+t_row}
+ end30={end29+t_row} end31={end30+t_row} end32={end31+t_row} end33={end32+t_row}
.csparam end0={end0} t_row={t_row} t_set={t_set} t_blank={t_blank}

* supplies written out here because VREF ramps
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply VDD 1
vreference reference 0 pwl(0 1.5 {end16+t_blank+2u} 1.5 {end16+t_blank+12u} 2.7)
rreference reference VREF 1k
ibias 0 IBIAS 10u
rbias IBIAS 0 10meg

* code falls t_low after each row and rises to the next row's code at t_set
vcode CODE 0 pwl(0 {code0}
+ {end0+t_low} {code0} {end0+t_low+t_code_edge} 0 {end0+t_set} 0 {end0+t_set+t_code_edge} {code1}
+ {end1+t_low} {code1} {end1+t_low+t_code_edge} 0 {end1+t_set} 0 {end1+t_set+t_code_edge} {code2}
+ {end2+t_low} {code2} {end2+t_low+t_code_edge} 0 {end2+t_set} 0 {end2+t_set+t_code_edge} {code3}
+ {end3+t_low} {code3} {end3+t_low+t_code_edge} 0 {end3+t_set} 0 {end3+t_set+t_code_edge} {code4}
+ {end4+t_low} {code4} {end4+t_low+t_code_edge} 0 {end4+t_set} 0 {end4+t_set+t_code_edge} {code5}
+ {end5+t_low} {code5} {end5+t_low+t_code_edge} 0 {end5+t_set} 0 {end5+t_set+t_code_edge} {code6}
+ {end6+t_low} {code6} {end6+t_low+t_code_edge} 0 {end6+t_set} 0 {end6+t_set+t_code_edge} {code7}
+ {end7+t_low} {code7} {end7+t_low+t_code_edge} 0 {end7+t_set} 0 {end7+t_set+t_code_edge} {code8}
+ {end8+t_low} {code8} {end8+t_low+t_code_edge} 0 {end8+t_set} 0 {end8+t_set+t_code_edge} {code9}
+ {end9+t_low} {code9} {end9+t_low+t_code_edge} 0 {end9+t_set} 0 {end9+t_set+t_code_edge} {code10}
+ {end10+t_low} {code10} {end10+t_low+t_code_edge} 0 {end10+t_set} 0 {end10+t_set+t_code_edge} {code11}
+ {end11+t_low} {code11} {end11+t_low+t_code_edge} 0 {end11+t_set} 0 {end11+t_set+t_code_edge} {code12}
+ {end12+t_low} {code12} {end12+t_low+t_code_edge} 0 {end12+t_set} 0 {end12+t_set+t_code_edge} {code13}
+ {end13+t_low} {code13} {end13+t_low+t_code_edge} 0 {end13+t_set} 0 {end13+t_set+t_code_edge} {code14}
+ {end14+t_low} {code14} {end14+t_low+t_code_edge} 0 {end14+t_set} 0 {end14+t_set+t_code_edge} {code15}
+ {end15+t_low} {code15} {end15+t_low+t_code_edge} 0 {end15+t_set} 0 {end15+t_set+t_code_edge} {code16}
+ {end16+t_low} {code16} {end16+t_low+t_code_edge} 0 {end16+t_set} 0 {end16+t_set+t_code_edge} {code17}
+ {end17+t_low} {code17} {end17+t_low+t_code_edge} 0 {end17+t_set} 0 {end17+t_set+t_code_edge} {code18}
+ {end18+t_low} {code18} {end18+t_low+t_code_edge} 0 {end18+t_set} 0 {end18+t_set+t_code_edge} {code19}
+ {end19+t_low} {code19} {end19+t_low+t_code_edge} 0 {end19+t_set} 0 {end19+t_set+t_code_edge} {code20}
+ {end20+t_low} {code20} {end20+t_low+t_code_edge} 0 {end20+t_set} 0 {end20+t_set+t_code_edge} {code21}
+ {end21+t_low} {code21} {end21+t_low+t_code_edge} 0 {end21+t_set} 0 {end21+t_set+t_code_edge} {code22}
+ {end22+t_low} {code22} {end22+t_low+t_code_edge} 0 {end22+t_set} 0 {end22+t_set+t_code_edge} {code23}
+ {end23+t_low} {code23} {end23+t_low+t_code_edge} 0 {end23+t_set} 0 {end23+t_set+t_code_edge} {code24}
+ {end24+t_low} {code24} {end24+t_low+t_code_edge} 0 {end24+t_set} 0 {end24+t_set+t_code_edge} {code25}
+ {end25+t_low} {code25} {end25+t_low+t_code_edge} 0 {end25+t_set} 0 {end25+t_set+t_code_edge} {code26}
+ {end26+t_low} {code26} {end26+t_low+t_code_edge} 0 {end26+t_set} 0 {end26+t_set+t_code_edge} {code27}
+ {end27+t_low} {code27} {end27+t_low+t_code_edge} 0 {end27+t_set} 0 {end27+t_set+t_code_edge} {code28}
+ {end28+t_low} {code28} {end28+t_low+t_code_edge} 0 {end28+t_set} 0 {end28+t_set+t_code_edge} {code29}
+ {end29+t_low} {code29} {end29+t_low+t_code_edge} 0 {end29+t_set} 0 {end29+t_set+t_code_edge} {code30}
+ {end30+t_low} {code30} {end30+t_low+t_code_edge} 0 {end30+t_set} 0 {end30+t_set+t_code_edge} {code31}
+ {end31+t_low} {code31} {end31+t_low+t_code_edge} 0 {end31+t_set} 0 {end31+t_set+t_code_edge} {code32}
+ {end32+t_low} {code32} {end32+t_low+t_code_edge} 0 {end32+t_set} 0 {end32+t_set+t_code_edge} {code33})
xscan VDD CODE
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 scan_driver
xdut VDD 0 VREF OUT OUT IBIAS
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 arkdamp
crail OUT 0 20p

* Panel with dark rows held at VSS, the harsher condition for the row-end
* error in the six-row bench. A held dark line sits at VSS whatever
* its history, so only the lit row and the one just released need lines of
* their own. Three lines take the slots in turn (slot k on line k mod 3)
* and one line stands for the other 29 rows, which is exact because every
* held line that is not selected carries the same voltages. A line is
* selected again 50 us after its release, long after its hold device has
* pulled it to VSS. The 48 columns form six groups of 17, 16, 8, 4, 2 and
* 1, and each row lights the groups that add up to its count. A group's
* columns have the same parts, drives and starting state, so their voltages
* stay equal and each group is exactly one node with its parts scaled by
* its size.
.func rest(n) {n >= 17 ? n - 17 : n}
.func lit(n, size) {size == 17 ? (n >= 17 ? 1 : 0) : floor(rest(n)/size) - 2*floor(rest(n)/(2*size))}

.subckt frame_line RAIL VDD SELECT HOLD C17 C16 C8 C4 C2 C1 rows=1
xline RAIL LINE VDD 0 SELECT HOLD matrix_line rows={rows} held=1
d17 LINE C17 microled area={17*rows}
d16 LINE C16 microled area={16*rows}
d8 LINE C8 microled area={8*rows}
d4 LINE C4 microled area={4*rows}
d2 LINE C2 microled area={2*rows}
d1 LINE C1 microled area={rows}
.ends

* column groups, their sinks driven by the slots below
xcolumn17 COLUMN17 0 0 matrix_column columns=17
xcolumn16 COLUMN16 0 0 matrix_column columns=16
xcolumn8 COLUMN8 0 0 matrix_column columns=8
xcolumn4 COLUMN4 0 0 matrix_column columns=4
xcolumn2 COLUMN2 0 0 matrix_column columns=2
xcolumn1 COLUMN1 0 0 matrix_column columns=1

* Select and hold windows, eleven times on each line, once every three
* slots. A slot selects its line from t_close after the previous row ends
* until t_open after its own row ends, and the hold device lets go t_guard
* on either side. Slot 0 is longer and is added in series on the first line.
.param t_cycle={3*t_row} t_window={t_row-t_close+t_open}
.param w_select={t_window-t_gate_edge} w_hold={t_window+t_gate_edge+2*t_guard}
vfirstselect FIRSTSELECT 0 pwl(0 0 0.1u 0 {0.1u+t_gate_edge} 1 {end0+t_open} 1 {end0+t_open+t_gate_edge} 0)
vfirsthold FIRSTHOLD 0 pwl(0 1 {0.1u-t_guard-t_gate_edge} 1 {0.1u-t_guard} 0
+ {end0+t_open+t_gate_edge+t_guard} 0 {end0+t_open+2*t_gate_edge+t_guard} 1)
vselecta SELECTA FIRSTSELECT pulse(0 1 {end2+t_close} {t_gate_edge} {t_gate_edge} {w_select} {t_cycle} 11)
vholda HOLDA FIRSTHOLD pulse(0 -1 {end2+t_close-t_guard-t_gate_edge} {t_gate_edge} {t_gate_edge} {w_hold} {t_cycle} 11)
vselectb SELECTB 0 pulse(0 1 {end0+t_close} {t_gate_edge} {t_gate_edge} {w_select} {t_cycle} 11)
vholdb HOLDB 0 pulse(1 0 {end0+t_close-t_guard-t_gate_edge} {t_gate_edge} {t_gate_edge} {w_hold} {t_cycle} 11)
vselectc SELECTPULSEC 0 pulse(0 1 {end1+t_close} {t_gate_edge} {t_gate_edge} {w_select} {t_cycle} 11)
vholdc HOLDPULSEC 0 pulse(1 0 {end1+t_close-t_guard-t_gate_edge} {t_gate_edge} {t_gate_edge} {w_hold} {t_cycle} 11)

* Slot 17 changes VREF, so its line stays open and held. With a row
* selected, the rising rail would charge every column's held dark LEDs
* through the selected row's LEDs, which light them and load the rail with
* several nF at code 0.
.param skip_from={end16+t_close-t_guard-2*t_gate_edge-0.1u}
.param skip_to={end17+t_open+2*t_gate_edge+t_guard+0.1u}
vskipc SKIPC 0 pwl(0 0 {skip_from} 0 {skip_from+t_gate_edge} 1 {skip_to} 1 {skip_to+t_gate_edge} 0)
bselectc SELECTC 0 v = v(SELECTPULSEC)*(1 - v(SKIPC))
bholdc HOLDC 0 v = 1 - (1 - v(HOLDPULSEC))*(1 - v(SKIPC))
vdarkhold DARKHOLD 0 1

* row lines
xlinea OUT VDD SELECTA HOLDA COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_line
xlineb OUT VDD SELECTB HOLDB COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_line
xlinec OUT VDD SELECTC HOLDC COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_line
xdark OUT VDD 0 DARKHOLD COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_line rows=29

* sinks of one lit row
.subckt frame_slot C17 C16 C8 C4 C2 C1 leds=0 start=1 stop=2
venable ENABLE 0 pwl(0 0 {start} 0 {start+t_sink_edge} 1 {stop} 1 {stop+t_sink_edge} 0)
xsink17 C17 0 ENABLE matrix_sink columns={17*lit(leds, 17)}
xsink16 C16 0 ENABLE matrix_sink columns={16*lit(leds, 16)}
xsink8 C8 0 ENABLE matrix_sink columns={8*lit(leds, 8)}
xsink4 C4 0 ENABLE matrix_sink columns={4*lit(leds, 4)}
xsink2 C2 0 ENABLE matrix_sink columns={2*lit(leds, 2)}
xsink1 C1 0 ENABLE matrix_sink columns={lit(leds, 1)}
.ends

* lit rows
xslot1 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds1} start={end0+t_blank} stop={end1}
xslot2 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds2} start={end1+t_blank} stop={end2}
xslot3 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds3} start={end2+t_blank} stop={end3}
xslot4 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds4} start={end3+t_blank} stop={end4}
xslot5 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds5} start={end4+t_blank} stop={end5}
xslot6 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds6} start={end5+t_blank} stop={end6}
xslot7 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds7} start={end6+t_blank} stop={end7}
xslot8 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds8} start={end7+t_blank} stop={end8}
xslot9 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds9} start={end8+t_blank} stop={end9}
xslot10 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds10} start={end9+t_blank} stop={end10}
xslot11 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds11} start={end10+t_blank} stop={end11}
xslot12 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds12} start={end11+t_blank} stop={end12}
xslot13 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds13} start={end12+t_blank} stop={end13}
xslot14 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds14} start={end13+t_blank} stop={end14}
xslot15 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds15} start={end14+t_blank} stop={end15}
xslot16 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds16} start={end15+t_blank} stop={end16}
xslot17 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds17} start={end16+t_blank} stop={end17}
xslot18 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds18} start={end17+t_blank} stop={end18}
xslot19 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds19} start={end18+t_blank} stop={end19}
xslot20 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds20} start={end19+t_blank} stop={end20}
xslot21 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds21} start={end20+t_blank} stop={end21}
xslot22 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds22} start={end21+t_blank} stop={end22}
xslot23 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds23} start={end22+t_blank} stop={end23}
xslot24 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds24} start={end23+t_blank} stop={end24}
xslot25 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds25} start={end24+t_blank} stop={end25}
xslot26 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds26} start={end25+t_blank} stop={end26}
xslot27 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds27} start={end26+t_blank} stop={end27}
xslot28 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds28} start={end27+t_blank} stop={end28}
xslot29 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds29} start={end28+t_blank} stop={end29}
xslot30 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds30} start={end29+t_blank} stop={end30}
xslot31 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds31} start={end30+t_blank} stop={end31}
xslot32 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds32} start={end31+t_blank} stop={end32}
xslot33 COLUMN17 COLUMN16 COLUMN8 COLUMN4 COLUMN2 COLUMN1 frame_slot leds={leds33} start={end32+t_blank} stop={end33}

.option method=gear reltol=3e-4
.control
set num_threads=1
save v(OUT) v(VREF) v(MAPCHECK)
tran 200n 890u 0 400n uic

* every row's code must be at least the one its load maps to
let violations = v(MAPCHECK)[0]
echo "map_violations = $&violations"

* Row K ends at end0 + K t_row. Slot 17 holds code 0, so it has no code
* step, and slots 1 to 4 and 17 light no LED. The last row end is the
* latest time read, so a short run fails there instead of reading zero in
* a window.
let error = v(OUT) - v(VREF)
let magnitude = abs(error)
let worst_end = 0
let worst_change = 0
let worst_turn_on = 0

* lit row ends
let k = 0
while k < 34
  let when = end0 + k*t_row - 50n
  unlet value
  meas tran value find magnitude at=$&when
  if value > worst_end
    let worst_end = value
  end
  let k = k + 1
end

* code step until the turn-on, and the error at the turn-on
let k = 1
while k < 34
  let stop = end0 + (k - 1)*t_row
  let from = stop + t_set
  let to = stop + t_blank
  if k <> 17
    unlet value
    meas tran value max magnitude from=$&from to=$&to
    if value > worst_change
      let worst_change = value
    end
    if k > 4
      let when = to - 50n
      unlet value
      meas tran value find magnitude at=$&when
      if value > worst_turn_on
        let worst_turn_on = value
      end
    end
  end
  let k = k + 1
end

let error_mv = worst_end*1000
let code_change_mv = worst_change*1000
let turn_on_mv = worst_turn_on*1000
echo "error_mv = $&error_mv"
echo "code_change_mv = $&code_change_mv"
echo "turn_on_mv = $&turn_on_mv"
.endc
.end
