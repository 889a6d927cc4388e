* Second stage and output stage

.include @HEADER@
.include @NETLIST@

.param vref=@VREF@ iload=@ILOAD@ level_n1=@LEVEL_N1@
.param level_ibias=@LEVEL_IBIAS@ level_vba=@LEVEL_VBA@ level_vbb=@LEVEL_VBB@
.param level_gp=@LEVEL_GP@ level_gn=@LEVEL_GN@

* bias from ideal sources at the bias tree's levels
vsupply VDD 0 {vdd}
vibias IBIAS 0 {level_ibias}
vvba VBA 0 {level_vba}
vvbb VBB 0 {level_vbb}

* OUT held at VREF. A servo sets N1 so that the output stage sources the load
* current into the holding source; its 1e9 s filter keeps it out of the ac
* sweeps. The servo swings at most 0.5 V and Newton starts from the buffer's
* GP and GN levels, because an unbounded servo ran off to kilovolts.
vout OUT 0 dc {vref} ac 0
hsense SENSE 0 vout 1k
rslow SENSE SLOW 1g
cslow SLOW 0 1
bservo N1S 0 v = {level_n1} + 0.5*tanh(200*(v(SLOW) - {iload}*1k))
.nodeset v(GP)={level_gp} v(GN)={level_gn} v(N1S)={level_n1}
vn1 N1 N1S dc 0 ac 0

* GP and GN held through 1 F, a short in the ac sweeps and open at DC
vgpac GPAC 0 dc 0 ac 0
cgpac GPAC GP 1
vgnac GNAC 0 dc 0 ac 0
cgnac GNAC GN 1

xsecond VDD 0 N1 GP GN IBIAS second_stage
xoutput VDD 0 GP GN OUT VBA VBB output_stage

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let level_n1 = v(N1)
let level_gp = v(GP)
let level_gn = v(GN)
let current_out = i(vout)
echo "level_n1 = $&level_n1"
echo "level_gp = $&level_gp"
echo "level_gn = $&level_gn"
echo "current_out = $&current_out"

* ac runs

* N1 driven
alter @vn1[acmag]=1
ac dec 10 100 1g
let i_gp = -i(vgpac)
let i_gn = -i(vgnac)
let v_p2 = v(xsecond.p2)
let v_g2p = v(xsecond.gdp)
let v_g2n = v(xsecond.gdn)
wrdata @NAME@_n1_gp.txt i_gp
wrdata @NAME@_n1_gn.txt i_gn
wrdata @NAME@_n1_p2.txt v_p2
wrdata @NAME@_n1_g2p.txt v_g2p

* GP driven
alter @vn1[acmag]=0
alter @vgpac[acmag]=1
ac dec 10 100 1g
let i_gp = -i(vgpac)
let i_gn = -i(vgnac)
let i_out = -i(vout)
let v_g2p = v(xsecond.gdp)
wrdata @NAME@_gp_gp.txt i_gp
wrdata @NAME@_gp_gn.txt i_gn
wrdata @NAME@_gp_out.txt i_out
wrdata @NAME@_gp_g2p.txt v_g2p

* GN driven
alter @vgpac[acmag]=0
alter @vgnac[acmag]=1
ac dec 10 100 1g
let i_gp = -i(vgpac)
let i_gn = -i(vgnac)
let i_out = -i(vout)
let v_g2n = v(xsecond.gdn)
wrdata @NAME@_gn_gp.txt i_gp
wrdata @NAME@_gn_gn.txt i_gn
wrdata @NAME@_gn_out.txt i_out
wrdata @NAME@_gn_g2n.txt v_g2n

* OUT driven
alter @vgnac[acmag]=0
alter @vout[acmag]=1
ac dec 10 100 1g
let i_gp = -i(vgpac)
let i_gn = -i(vgnac)
let i_out = -i(vout)
wrdata @NAME@_out_gp.txt i_gp
wrdata @NAME@_out_gn.txt i_gn
wrdata @NAME@_out_out.txt i_out
.endc
.end
