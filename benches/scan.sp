* Six scanned rows from power-up

.include $ROOT/spice/miller_network.spice
.include $ROOT/spice/arkdamp.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/scan_driver.spice
.include $ROOT/benches/lib/led.spice
.include $ROOT/benches/lib/code_map.spice
.include $ROOT/benches/lib/matrix.spice

* lit LEDs of each row and their codes from the code map
.param leds0=0 code0={led_code(leds0)}
.param leds1=12 code1={led_code(leds1)}
.param leds2=48 code2={led_code(leds2)}
.param leds3=24 code3={led_code(leds3)}
.param leds4=6 code4={led_code(leds4)}
.param leds5=0 code5={led_code(leds5)}

* Each row is lit for 20 us after its blanking time. endK is the moment
* row K's sinks stop. The first row is longer because it starts at power-up,
* and it carries two quiet code steps, the largest that the map allows, on a
* settled rail with no LED lit: up to full scale at t_up and back at t_down.
.param t_lit=20u t_row={t_lit+t_blank}
.param end0=100u end1={end0+t_row} end2={end1+t_row} end3={end2+t_row}
+ end4={end3+t_row} end5={end4+t_row}
.param t_up=65u t_down=82u code_full={led_code(48)}
.csparam end0={end0} t_row={t_row} t_lit={t_lit} t_low={t_low} t_close={t_close}
.csparam t_set={t_set} t_blank={t_blank} t_up={t_up} t_down={t_down}

* The driven buffer runs twice, first with dark rows held (held=1), then
* with dark rows floating. undriven=1 runs the buffer with SCAN left open
* instead, on floating dark rows, as a run of its own beside the first.
.param held=1 undriven=0
.csparam undriven={undriven}

* The code falls to 0 t_low after a row's sinks stop and rises to the next
* row's code at t_set. A code that stays put makes no edge.
vcode CODE 0 pwl(0 {code0}
+ {t_up} {code0} {t_up+t_code_edge} {code_full} {t_down} {code_full} {t_down+t_code_edge} {code0}
+ {end0+t_low} {code0} {end0+t_low+t_code_edge} 0 {end0+t_set} 0 {end0+t_set+t_code_edge} {code1}
+ {end1+t_low} {code1} {end1+t_low+t_code_edge} 0 {end1+t_set} 0 {end1+t_set+t_code_edge} {code2}
+ {end2+t_low} {code2} {end2+t_low+t_code_edge} 0 {end2+t_set} 0 {end2+t_set+t_code_edge} {code3}
+ {end3+t_low} {code3} {end3+t_low+t_code_edge} 0 {end3+t_set} 0 {end3+t_set+t_code_edge} {code4}
+ {end4+t_low} {code4} {end4+t_low+t_code_edge} 0 {end4+t_set} 0 {end4+t_set+t_code_edge} {code5})

* Panel of 32 rows and 48 columns, reduced by symmetry. Columns that the
* same rows light have the same parts, drives and starting state, and so do
* the 26 rows that are never selected, so their voltages stay equal. Each
* such set is therefore one node with its parts scaled by its count, which
* changes no current anywhere. Columns 0 to 5 light in rows 1 to 4, 6 to 11
* in rows 1 to 3, 12 to 23 in rows 2 and 3, and 24 to 47 in row 2 alone.
* Row 0 is selected just after power-up.
.subckt panel RAIL VDD held=1
xrow0 RAIL LINE0 VDD 0 matrix_row held={held} close=0.1u open={end0+t_open}
xrow1 RAIL LINE1 VDD 0 matrix_row held={held} close={end0+t_close} open={end1+t_open}
xrow2 RAIL LINE2 VDD 0 matrix_row held={held} close={end1+t_close} open={end2+t_open}
xrow3 RAIL LINE3 VDD 0 matrix_row held={held} close={end2+t_close} open={end3+t_open}
xrow4 RAIL LINE4 VDD 0 matrix_row held={held} close={end3+t_close} open={end4+t_open}
xrow5 RAIL LINE5 VDD 0 matrix_row held={held} close={end4+t_close} open={end5+t_open}
xdark RAIL DARK VDD 0 matrix_row held={held} rows=26

* channel sinks, on from t_blank after the previous row ends until the row ends
vfirst FIRST 0 pwl(0 0
+ {end0+t_blank} 0 {end0+t_blank+t_sink_edge} 1 {end1} 1 {end1+t_sink_edge} 0
+ {end1+t_blank} 0 {end1+t_blank+t_sink_edge} 1 {end2} 1 {end2+t_sink_edge} 0
+ {end2+t_blank} 0 {end2+t_blank+t_sink_edge} 1 {end3} 1 {end3+t_sink_edge} 0
+ {end3+t_blank} 0 {end3+t_blank+t_sink_edge} 1 {end4} 1 {end4+t_sink_edge} 0)
vsecond SECOND 0 pwl(0 0
+ {end0+t_blank} 0 {end0+t_blank+t_sink_edge} 1 {end1} 1 {end1+t_sink_edge} 0
+ {end1+t_blank} 0 {end1+t_blank+t_sink_edge} 1 {end2} 1 {end2+t_sink_edge} 0
+ {end2+t_blank} 0 {end2+t_blank+t_sink_edge} 1 {end3} 1 {end3+t_sink_edge} 0)
vthird THIRD 0 pwl(0 0
+ {end1+t_blank} 0 {end1+t_blank+t_sink_edge} 1 {end2} 1 {end2+t_sink_edge} 0
+ {end2+t_blank} 0 {end2+t_blank+t_sink_edge} 1 {end3} 1 {end3+t_sink_edge} 0)
vfourth FOURTH 0 pwl(0 0
+ {end1+t_blank} 0 {end1+t_blank+t_sink_edge} 1 {end2} 1 {end2+t_sink_edge} 0)
xcolumn1 COLUMN1 0 FIRST matrix_column columns=6
xcolumn2 COLUMN2 0 SECOND matrix_column columns=6
xcolumn3 COLUMN3 0 THIRD matrix_column columns=12
xcolumn4 COLUMN4 0 FOURTH matrix_column columns=24

* one LED instance for each row line and column group
d0c1 LINE0 COLUMN1 microled area=6
d0c2 LINE0 COLUMN2 microled area=6
d0c3 LINE0 COLUMN3 microled area=12
d0c4 LINE0 COLUMN4 microled area=24
d1c1 LINE1 COLUMN1 microled area=6
d1c2 LINE1 COLUMN2 microled area=6
d1c3 LINE1 COLUMN3 microled area=12
d1c4 LINE1 COLUMN4 microled area=24
d2c1 LINE2 COLUMN1 microled area=6
d2c2 LINE2 COLUMN2 microled area=6
d2c3 LINE2 COLUMN3 microled area=12
d2c4 LINE2 COLUMN4 microled area=24
d3c1 LINE3 COLUMN1 microled area=6
d3c2 LINE3 COLUMN2 microled area=6
d3c3 LINE3 COLUMN3 microled area=12
d3c4 LINE3 COLUMN4 microled area=24
d4c1 LINE4 COLUMN1 microled area=6
d4c2 LINE4 COLUMN2 microled area=6
d4c3 LINE4 COLUMN3 microled area=12
d4c4 LINE4 COLUMN4 microled area=24
d5c1 LINE5 COLUMN1 microled area=6
d5c2 LINE5 COLUMN2 microled area=6
d5c3 LINE5 COLUMN3 microled area=12
d5c4 LINE5 COLUMN4 microled area=24
ddc1 DARK COLUMN1 microled area={26*6}
ddc2 DARK COLUMN2 microled area={26*6}
ddc3 DARK COLUMN3 microled area={26*12}
ddc4 DARK COLUMN4 microled area={26*24}
.ends

* buffer, SCAN driven or left open so that its pull-ups give code 32
xsupplies VDD VREF IBIAS supplies vref=1.5 rise=10u
.if (undriven == 0)
xscan VDD CODE
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 scan_driver
.endif
xdut VDD 0 VREF OUT OUT IBIAS
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 arkdamp
crail OUT 0 20p
xpanel OUT VDD panel held={held}

.option method=gear reltol=3e-4
.control
set num_threads=1

* Row K ends at end0 + K t_row and row K+1 starts t_blank later. Each
* figure is read in a window where its own event is the only one: the
* quiet code steps of row 0 until it ends, the turn-on until the row ends,
* the row switch closing until t_set, and the turn-off of the full row
* (row 2) until the code falls. The code step at t_set until the turn-on
* is printed too, but that window still holds the tail of the previous
* row's turn-off. The last row end is the latest time read, so a short
* run fails there instead of reading zero in a window.
let t_stop = end0 + 5*t_row + 1u
if undriven = 0
  set condition = 1
  foreach side held floating
    alterparam held=$condition
    reset
    save v(OUT) v(VREF)
    tran 100n $&t_stop uic
    let error = v(OUT) - v(VREF)
    let magnitude = abs(error)
    let worst_end = 0
    let worst_window = 0
    let worst_turn_on = 0
    let worst_dip = 0
    let worst_select = 0

    * lit row ends
    let k = 0
    while k < 6
      let when = end0 + k*t_row - 50n
      unlet value
      meas tran value find magnitude at=$&when
      if value > worst_end
        let worst_end = value
      end
      let k = k + 1
    end

    * quiet code steps, and the rail just before them
    let when = t_up - 50n
    unlet settled
    meas tran settled find magnitude at=$&when
    unlet change
    meas tran change max magnitude from=$&t_up to=$&end0

    * code step, turn-on error and turn-on dip of each lit row
    let k = 1
    while k < 5
      let stop = end0 + (k - 1)*t_row
      let from = stop + t_set
      let to = stop + t_blank
      unlet value
      meas tran value max magnitude from=$&from to=$&to
      if value > worst_window
        let worst_window = value
      end
      let when = to - 50n
      unlet value
      meas tran value find magnitude at=$&when
      if value > worst_turn_on
        let worst_turn_on = value
      end
      unlet before
      meas tran before find v(OUT) at=$&when
      let until = to + t_lit
      unlet lowest
      meas tran lowest min v(OUT) from=$&to to=$&until
      if before - lowest > worst_dip
        let worst_dip = before - lowest
      end
      let k = k + 1
    end

    * undershoot below VREF while the next row's switch closes
    let k = 1
    while k < 6
      let stop = end0 + (k - 1)*t_row
      let from = stop + t_close
      let to = stop + t_set
      unlet lowest
      meas tran lowest min error from=$&from to=$&to
      if -lowest > worst_select
        let worst_select = -lowest
      end
      let k = k + 1
    end

    * rise at the full row's turn-off
    let stop = end0 + 2*t_row
    let when = stop - 50n
    let to = stop + t_low
    unlet before
    meas tran before find v(OUT) at=$&when
    unlet highest
    meas tran highest max v(OUT) from=$&stop to=$&to
    let rise = highest - before

    * keep the figures in variables, which outlive the plot
    set end_$side = "$&worst_end"
    set settled_$side = "$&settled"
    set change_$side = "$&change"
    set window_$side = "$&worst_window"
    set turn_on_$side = "$&worst_turn_on"
    set dip_$side = "$&worst_dip"
    set select_$side = "$&worst_select"
    set rise_$side = "$&rise"
    set condition = 0
  end

  * both conditions and the worst of them
  let error_held_mv = $end_held*1000
  let error_floating_mv = $end_floating*1000
  let error_mv = error_held_mv
  if error_floating_mv > error_held_mv
    let error_mv = error_floating_mv
  end
  let code_change_held_mv = $change_held*1000
  let code_change_floating_mv = $change_floating*1000
  let code_change_mv = code_change_held_mv
  if code_change_floating_mv > code_change_held_mv
    let code_change_mv = code_change_floating_mv
  end
  let code_step_window_held_mv = $window_held*1000
  let code_step_window_floating_mv = $window_floating*1000
  let code_step_window_mv = code_step_window_held_mv
  if code_step_window_floating_mv > code_step_window_held_mv
    let code_step_window_mv = code_step_window_floating_mv
  end
  let code_step_start_held_mv = $settled_held*1000
  let code_step_start_floating_mv = $settled_floating*1000
  let turn_on_held_mv = $turn_on_held*1000
  let turn_on_floating_mv = $turn_on_floating*1000
  let turn_on_mv = turn_on_held_mv
  if turn_on_floating_mv > turn_on_held_mv
    let turn_on_mv = turn_on_floating_mv
  end
  let turn_off_rise_held_mv = $rise_held*1000
  let turn_off_rise_floating_mv = $rise_floating*1000
  let turn_on_dip_held_mv = $dip_held*1000
  let turn_on_dip_floating_mv = $dip_floating*1000
  let select_undershoot_held_mv = $select_held*1000
  let select_undershoot_floating_mv = $select_floating*1000
  echo "error_mv = $&error_mv"
  echo "error_held_mv = $&error_held_mv"
  echo "error_floating_mv = $&error_floating_mv"
  echo "code_change_mv = $&code_change_mv"
  echo "code_change_held_mv = $&code_change_held_mv"
  echo "code_change_floating_mv = $&code_change_floating_mv"
  echo "code_step_start_held_mv = $&code_step_start_held_mv"
  echo "code_step_start_floating_mv = $&code_step_start_floating_mv"
  echo "code_step_window_mv = $&code_step_window_mv"
  echo "code_step_window_held_mv = $&code_step_window_held_mv"
  echo "code_step_window_floating_mv = $&code_step_window_floating_mv"
  echo "turn_on_mv = $&turn_on_mv"
  echo "turn_on_held_mv = $&turn_on_held_mv"
  echo "turn_on_floating_mv = $&turn_on_floating_mv"
  echo "turn_off_rise_held_mv = $&turn_off_rise_held_mv"
  echo "turn_off_rise_floating_mv = $&turn_off_rise_floating_mv"
  echo "turn_on_dip_held_mv = $&turn_on_dip_held_mv"
  echo "turn_on_dip_floating_mv = $&turn_on_dip_floating_mv"
  echo "select_undershoot_held_mv = $&select_undershoot_held_mv"
  echo "select_undershoot_floating_mv = $&select_undershoot_floating_mv"
else
  alterparam held=0
  reset
  save v(OUT) v(VREF)
  tran 100n $&t_stop uic

  * undriven buffer row ends
  let magnitude = abs(v(OUT) - v(VREF))
  let worst_end = 0
  let k = 0
  while k < 6
    let when = end0 + k*t_row - 50n
    unlet value
    meas tran value find magnitude at=$&when
    if value > worst_end
      let worst_end = value
    end
    let k = k + 1
  end
  let undriven_error_mv = worst_end*1000
  echo "undriven_error_mv = $&undriven_error_mv"
end
wrdata scan_last.txt v(OUT) v(VREF)
wrdata scan_first.txt tran1.v(OUT) tran1.v(VREF)
.endc
.end
