* Input stage transconductance

.param vref=1.5

* bias references of the bias tree, fed from ideal currents
vsupply VDD 0 {vdd}
ibias VDD IBIAS 10u
xmbias IBIAS IBIAS 0 0 sg13_hv_nmos w=8u l=4u ng=1 m=1
ivbp VBP 0 10u
xmvbp VBP VBP VDD VDD sg13_hv_pmos w=20u l=4u ng=1 m=1
ivcp VCP 0 2.5u
xmvcp VCP VCP VDD VDD sg13_hv_pmos w=2u l=8u ng=1 m=1
ivcn VDD VCN 2.5u
xmvcn VCN VCN 0 0 sg13_hv_nmos w=1u l=8u ng=1 m=1

* differential drive through 1 kOhm each, N1 held near its level in the buffer
vplus PLUS 0 dc {vref} ac 0.5
rplus PLUS VREF 1k
vminus MINUS 0 dc {vref} ac 0.5 180
rminus MINUS FB 1k
vn1 N1 0 2.1
xdut VDD 0 VREF FB N1 FL FR IBIAS VBP VCN VCP input_stage

.control
set num_threads=1
op
ac lin 1 1k 1k

* the stage sinks current from N1 as VREF rises, so count that direction as positive
let gm = -real(i(vn1) / (v(VREF) - v(FB)))
let gm_us = gm * 1e6
echo "gm_us = $&gm_us"
.endc
.end
