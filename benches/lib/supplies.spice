* Bench supplies

* VDD comes through 1 Ohm and rises in rise seconds (0 for a supply that is
* already up), VREF comes from a 1 kOhm source and IBIAS from a 10 uA source
* with 10 MOhm in parallel.
.subckt supplies VDD VREF IBIAS vref=1.5 rise=0
vsupply supply 0 dc {vdd} pwl(0 {rise > 0 ? 0 : vdd} {rise > 0 ? rise : 1n} {vdd})
rsupply supply VDD 1
vreference reference 0 {vref}
rreference reference VREF 1k
ibias 0 IBIAS 10u
rbias IBIAS 0 10meg
.ends
