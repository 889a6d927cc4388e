* Bias tree levels

.include @HEADER@
.include @NETLIST@

* IBIAS from an ideal 10 uA source, every output loaded only by gates
vsupply VDD 0 {vdd}
ibias VDD IBIAS 10u
xdut VDD 0 IBIAS VBP VCN VCP VBA VBB VBX bias_tree

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let level_ibias = v(IBIAS)
let level_vbp = v(VBP)
let level_vcn = v(VCN)
let level_vcp = v(VCP)
let level_vba = v(VBA)
let level_vbb = v(VBB)
let level_vbx = v(VBX)
echo "level_ibias = $&level_ibias"
echo "level_vbp = $&level_vbp"
echo "level_vcn = $&level_vcn"
echo "level_vcp = $&level_vcp"
echo "level_vba = $&level_vba"
echo "level_vbb = $&level_vbb"
echo "level_vbx = $&level_vbx"
.endc
.end
