* Miller network: current buffer, Req bank and Cc

.include @HEADER@
.include @NETLIST@

.param vref=@VREF@ code=@CODE@ level_fr=@LEVEL_FR@ level_fl=@LEVEL_FL@
.param level_ibias=@LEVEL_IBIAS@ level_vbp=@LEVEL_VBP@ level_vbx=@LEVEL_VBX@

* bias from ideal sources at the bias tree's levels
vsupply VDD 0 {vdd}
vibias IBIAS 0 {level_ibias}
vvbp VBP 0 {level_vbp}
vvbx VBX 0 {level_vbx}

* OUT driven at VREF, the 1:K sink and its replica held at the folding nodes' levels
vout OUT 0 dc {vref} ac 0
vmil MILH 0 {level_fr}
rmil MILH MIL 1m noisy=0
vrepl REPL 0 {level_fl}

* SCAN from DC levels through 1 kOhm, code k sets SCAN0 to SCAN(k-1)
@SCAN_SOURCES@

* X and Y held through couplers that the sweeps set to 1 F or 1 aF
vxac XAC 0 dc 0 ac 0
cxac XAC X 1a
vyac YAC 0 dc 0 ac 0
cyac YAC Y 1a

xbuffer VDD 0 X Y MIL REPL IBIAS VBP VBX current_buffer
xreq VDD 0 VBP Y X
+ SCAN0 SCAN1 SCAN2 SCAN3 SCAN4 SCAN5 SCAN6 SCAN7 SCAN8 SCAN9 SCAN10 SCAN11 SCAN12 SCAN13 SCAN14
+ SCAN15 SCAN16 SCAN17 SCAN18 SCAN19 SCAN20 SCAN21 SCAN22 SCAN23 SCAN24 SCAN25 SCAN26 SCAN27 SCAN28
+ SCAN29 SCAN30 SCAN31 req_bank
xcc Y OUT 0 miller_cap

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let current_mil = i(vmil)
let current_repl = i(vrepl)
let level_x = v(X)
let level_y = v(Y)
echo "current_mil = $&current_mil"
echo "current_repl = $&current_repl"
echo "level_x = $&level_x"
echo "level_y = $&level_y"

* ac runs

* OUT driven, X and Y free
alter @vout[acmag]=1
ac dec 6 100 1g
let i_mil = -i(vmil)
let i_out = -i(vout)
let v_x = v(X)
let v_y = v(Y)
let v_dm = v(xbuffer.dm)
let v_dn = v(xbuffer.dn)
let v_nx = v(xbuffer.nx)
wrdata @NAME@_out_mil.txt i_mil
wrdata @NAME@_out_out.txt i_out
wrdata @NAME@_out_x.txt v_x
wrdata @NAME@_out_y.txt v_y
wrdata @NAME@_out_dm.txt v_dm
wrdata @NAME@_out_dn.txt v_dn
wrdata @NAME@_out_nx.txt v_nx

* Y driven, X held
alter @vout[acmag]=0
alter @cxac[capacitance]=1
alter @cyac[capacitance]=1
alter @vyac[acmag]=1
ac dec 6 100 1g
let i_x = -i(vxac)
let i_y = -i(vyac)
let i_mil = -i(vmil)
let v_dn = v(xbuffer.dn)
let v_nx = v(xbuffer.nx)
let v_ra = v("xreq.s[32]")
wrdata @NAME@_y_x.txt i_x
wrdata @NAME@_y_y.txt i_y
wrdata @NAME@_y_mil.txt i_mil
wrdata @NAME@_y_dn.txt v_dn
wrdata @NAME@_y_nx.txt v_nx
wrdata @NAME@_y_ra.txt v_ra

* noise of the current into the 1:K sink, code as set, OUT and X, Y free
alter @vyac[acmag]=0
alter @cxac[capacitance]=1a
alter @cyac[capacitance]=1a
alter @rmil[resistance]=1k
alter @vout[acmag]=1
noise v(MIL) vout dec 5 10 1meg
setplot previous
let psd = onoise_spectrum^2/1e6
wrdata @NAME@_noise.txt psd
.endc
.end
