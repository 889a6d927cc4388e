* Device voltage stress

.include $ROOT/spice/miller_network.spice
.include $ROOT/spice/arkdamp.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/scan_driver.spice
.include $ROOT/benches/lib/led.spice
.include $ROOT/benches/lib/code_map.spice
.include $ROOT/benches/lib/matrix.spice

* Power-up with the rail at 2.7 V, then full-swing code changes (0 to 32
* and back, twice) and full rows of 48 LEDs turning on and off
.param leds0=0 code0={led_code(leds0)}
.param leds1=48 code1={led_code(leds1)}
.param leds2=0 code2={led_code(leds2)}
.param leds3=48 code3={led_code(leds3)}
.param leds4=0 code4={led_code(leds4)}

* row K's sinks stop at endK
.param t_lit=20u t_row={t_lit+t_blank}
.param end0=80u end1={end0+t_row} end2={end1+t_row} end3={end2+t_row} end4={end3+t_row}

xsupplies VDD VREF IBIAS supplies vref=2.7 rise=10u
vcode CODE 0 pwl(0 {code0}
+ {end0+t_low} {code0} {end0+t_low+t_code_edge} 0 {end0+t_set} 0 {end0+t_set+t_code_edge} {code1}
+ {end1+t_low} {code1} {end1+t_low+t_code_edge} 0 {end1+t_set} 0 {end1+t_set+t_code_edge} {code2}
+ {end2+t_low} {code2} {end2+t_low+t_code_edge} 0 {end2+t_set} 0 {end2+t_set+t_code_edge} {code3}
+ {end3+t_low} {code3} {end3+t_low+t_code_edge} 0 {end3+t_set} 0 {end3+t_set+t_code_edge} {code4})
xscan VDD CODE
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 scan_driver
xdut VDD 0 VREF OUT OUT IBIAS
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 arkdamp
crail OUT 0 20p

* Panel with dark rows floating (held=0) or held at VSS (held=1). All 48
* columns light in rows 1 and 3, so they are one node, and the 27 rows that
* are never selected are one line, which is exact by symmetry.
.param held=0
xrow0 OUT LINE0 VDD 0 matrix_row held={held} close=0.1u open={end0+t_open}
xrow1 OUT LINE1 VDD 0 matrix_row held={held} close={end0+t_close} open={end1+t_open}
xrow2 OUT LINE2 VDD 0 matrix_row held={held} close={end1+t_close} open={end2+t_open}
xrow3 OUT LINE3 VDD 0 matrix_row held={held} close={end2+t_close} open={end3+t_open}
xrow4 OUT LINE4 VDD 0 matrix_row held={held} close={end3+t_close} open={end4+t_open}
xdark OUT DARK VDD 0 matrix_row held={held} rows=27
venable ENABLE 0 pwl(0 0
+ {end0+t_blank} 0 {end0+t_blank+t_sink_edge} 1 {end1} 1 {end1+t_sink_edge} 0
+ {end2+t_blank} 0 {end2+t_blank+t_sink_edge} 1 {end3} 1 {end3+t_sink_edge} 0)
xcolumns COLUMNS 0 ENABLE matrix_column columns=48
d0 LINE0 COLUMNS microled area=48
d1 LINE1 COLUMNS microled area=48
d2 LINE2 COLUMNS microled area=48
d3 LINE3 COLUMNS microled area=48
d4 LINE4 COLUMNS microled area=48
ddark DARK COLUMNS microled area={27*48}

.option method=gear reltol=3e-4
.control
set num_threads=1
set filetype=binary

* save the terminals of every device under xdut
* The node list is read from run.sp, the netlist as signoff writes it, so it
* follows the cells that this run simulates. Saving every node would add the
* models' internal nodes and make the raw file over ten times larger. A
* failed list leaves saves.txt missing, and source then stops the run.
shell python3 $ROOT/benches/lib/stress.py saves run.sp xdut saves.txt
source saves.txt
save $stress_nodes

tran 20n 180u uic
write stress.raw
.endc
.end
