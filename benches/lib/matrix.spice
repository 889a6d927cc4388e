* LED matrix parts

* Row change sequence, counted from the moment the lit row's sinks stop
.param t_open=0.5u t_low=1.0u t_close=1.5u t_set=3.0u t_blank=5.0u

* Edges and guards
.param t_sink_edge=100n t_gate_edge=20n t_code_edge=20n t_guard=50n

* Channel sink and wiring
.param i_channel={5m/48} v_knee=40m c_column=2p c_row=5p

* Row line with its switch and hold device. The hv PMOS switch (800/0.4,
* body on the rail) drops 39 mV at 5 mA at ss, -40 C with the rail at 2.7 V
* and its gate at 0 V, and 70 mV with the rail at 1.5 V, which keeps the
* channel sinks in compliance. SELECT and HOLD run from 0 to 1 V. With
* held=0 the hold device stays off and a dark line floats. rows stands for
* that many rows that share every waveform.
.subckt matrix_line RAIL LINE VDD VSS SELECT HOLD rows=1 held=1

* switch gate swings between VSS and VDD
bswitch SWITCHDRIVE VSS v = v(VDD, VSS)*(1 - v(SELECT))
rswitch SWITCHDRIVE SWITCHGATE 1k
xswitch LINE SWITCHGATE RAIL RAIL sg13_hv_pmos w=800u l=0.4u ng=80 m={rows}

* hold device
bhold HOLDDRIVE VSS v = {held}*v(VDD, VSS)*v(HOLD)
rhold HOLDDRIVE HOLDGATE 1k
xhold LINE HOLDGATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m={rows}

cline LINE VSS {rows*c_row}
.ends

* Row line selected in up to two windows. The hold device lets go t_guard
* before the switch closes and takes over t_guard after it opens. close2
* and open2 select a row a second time. The default windows lie beyond any
* run, so such a row is never selected.
.subckt matrix_row RAIL LINE VDD VSS rows=1 held=1 close=1 open=2 close2=3 open2=4
vselect SELECT 0 pwl(0 0 {close} 0 {close+t_gate_edge} 1 {open} 1 {open+t_gate_edge} 0
+ {close2} 0 {close2+t_gate_edge} 1 {open2} 1 {open2+t_gate_edge} 0)
vhold HOLD 0 pwl(0 1 {close-t_guard-t_gate_edge} 1 {close-t_guard} 0
+ {open+t_gate_edge+t_guard} 0 {open+2*t_gate_edge+t_guard} 1
+ {close2-t_guard-t_gate_edge} 1 {close2-t_guard} 0
+ {open2+t_gate_edge+t_guard} 0 {open2+2*t_gate_edge+t_guard} 1)
xline RAIL LINE VDD VSS SELECT HOLD matrix_line rows={rows} held={held}
.ends

* Channel sinks of a group of columns. ENABLE runs from 0 to 1 V. A sink
* needs about 0.1 V and carries nothing with its column at VSS.
.subckt matrix_sink COLUMN VSS ENABLE columns=1
bsink COLUMN VSS i = {columns*i_channel}*v(ENABLE)*tanh(v(COLUMN, VSS)/{v_knee})
.ends

* Column group: columns that share every waveform, each with its sink,
* output capacitance and leakage
.subckt matrix_column COLUMN VSS ENABLE columns=1
xsink COLUMN VSS ENABLE matrix_sink columns={columns}
ccolumn COLUMN VSS {columns*c_column}
rleak COLUMN VSS {1g/columns}
.ends
