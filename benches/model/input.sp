* Input stage alone

.include @HEADER@
.include @NETLIST@

.param vref=@VREF@ level_n1=@LEVEL_N1@ level_gp=@LEVEL_GP@ level_gn=@LEVEL_GN@
.param level_ibias=@LEVEL_IBIAS@ level_vbp=@LEVEL_VBP@ level_vcn=@LEVEL_VCN@ level_vcp=@LEVEL_VCP@
.param sink_fr=@SINK_FR@ sink_fl=@SINK_FL@

* bias from ideal sources at the bias tree's levels
vsupply VDD 0 {vdd}
vibias IBIAS 0 {level_ibias}
vvbp VBP 0 {level_vbp}
vvcn VCN 0 {level_vcn}
vvcp VCP 0 {level_vcp}

* differential drive through 1 kOhm each; the resistors are noiseless so
* that .noise reads the stage alone
vplus PLUS 0 dc {vref} ac 0.5
rplus PLUS VREF 1k noisy=0
vminus MINUS 0 dc {vref} ac 0.5 180
rminus MINUS FB 1k noisy=0

* DC currents of the 1:K sink and its replica, as the Miller network draws them
ifr FR 0 {sink_fr}
ifl FL 0 {sink_fl}

* FR held through a coupler that the sweeps set to 1 F or 1 aF
vfrac FRAC 0 dc 0 ac 0
cfrac FRAC FR 1a

* N1 held at its level in the buffer, loaded by the second stage
vn1 N1H 0 dc {level_n1} ac 0
rn1 N1H N1 1m noisy=0
xdut VDD 0 VREF FB N1 FL FR IBIAS VBP VCN VCP input_stage
vgp GP 0 {level_gp}
vgn GN 0 {level_gn}
xload VDD 0 N1 GP GN IBIAS second_stage

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let current_n1 = -i(vn1)
echo "current_n1 = $&current_n1"

* ac runs

* differential drive, N1 held
ac dec 10 100 1g
let i_n1 = -i(vn1)
let v_fl = v(FL)
let v_fr = v(FR)
let v_m = v(xdut.m)
let v_g1 = v(xdut.g1)
wrdata @NAME@_gm_n1.txt i_n1
wrdata @NAME@_gm_fl.txt v_fl
wrdata @NAME@_gm_fr.txt v_fr
wrdata @NAME@_gm_m.txt v_m
wrdata @NAME@_gm_g1.txt v_g1

* N1 driven
alter @vplus[acmag]=0
alter @vminus[acmag]=0
alter @vn1[acmag]=1
ac dec 10 100 1g
let i_n1 = -i(vn1)
let v_fr = v(FR)
let v_g1 = v(xdut.g1)
wrdata @NAME@_n1_n1.txt i_n1
wrdata @NAME@_n1_fr.txt v_fr
wrdata @NAME@_n1_g1.txt v_g1

* FR driven, N1 held
alter @vn1[acmag]=0
alter @cfrac[capacitance]=1
alter @vfrac[acmag]=1
ac dec 10 100 1g
let i_fr = -i(vfrac)
let i_n1 = -i(vn1)
wrdata @NAME@_fr_fr.txt i_fr
wrdata @NAME@_fr_n1.txt i_n1

* noise at N1 through a noiseless 1 kOhm, referred to VREF
alter @vfrac[acmag]=0
alter @cfrac[capacitance]=1a
alter @rn1[resistance]=1k
alter @vplus[acmag]=1
noise v(N1) vplus dec 10 10 1meg
setplot previous
let psd = inoise_spectrum^2
wrdata @NAME@_noise.txt psd
.endc
.end
