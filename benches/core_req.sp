* Req bank resistance at code 0 and code 32

* pull-up bias from the bias tree's PMOS reference, fed from an ideal current
vsupply VDD 0 {vdd}
ivbp VBP 0 10u
xmvbp VBP VBP VDD VDD sg13_hv_pmos w=20u l=4u ng=1 m=1

* code 0: every SCAN pin pulled low through 1 kOhm
r0a0 A0 0 1k
r0a1 A1 0 1k
r0a2 A2 0 1k
r0a3 A3 0 1k
r0a4 A4 0 1k
r0a5 A5 0 1k
r0a6 A6 0 1k
r0a7 A7 0 1k
r0a8 A8 0 1k
r0a9 A9 0 1k
r0a10 A10 0 1k
r0a11 A11 0 1k
r0a12 A12 0 1k
r0a13 A13 0 1k
r0a14 A14 0 1k
r0a15 A15 0 1k
r0a16 A16 0 1k
r0a17 A17 0 1k
r0a18 A18 0 1k
r0a19 A19 0 1k
r0a20 A20 0 1k
r0a21 A21 0 1k
r0a22 A22 0 1k
r0a23 A23 0 1k
r0a24 A24 0 1k
r0a25 A25 0 1k
r0a26 A26 0 1k
r0a27 A27 0 1k
r0a28 A28 0 1k
r0a29 A29 0 1k
r0a30 A30 0 1k
r0a31 A31 0 1k
x0 VDD 0 VBP Y0 X0
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ A16 A17 A18 A19 A20 A21 A22 A23 A24 A25 A26 A27 A28 A29 A30 A31 req_bank

* code 32: every SCAN pin driven to VDD through 1 kOhm
r32b0 B0 VDD 1k
r32b1 B1 VDD 1k
r32b2 B2 VDD 1k
r32b3 B3 VDD 1k
r32b4 B4 VDD 1k
r32b5 B5 VDD 1k
r32b6 B6 VDD 1k
r32b7 B7 VDD 1k
r32b8 B8 VDD 1k
r32b9 B9 VDD 1k
r32b10 B10 VDD 1k
r32b11 B11 VDD 1k
r32b12 B12 VDD 1k
r32b13 B13 VDD 1k
r32b14 B14 VDD 1k
r32b15 B15 VDD 1k
r32b16 B16 VDD 1k
r32b17 B17 VDD 1k
r32b18 B18 VDD 1k
r32b19 B19 VDD 1k
r32b20 B20 VDD 1k
r32b21 B21 VDD 1k
r32b22 B22 VDD 1k
r32b23 B23 VDD 1k
r32b24 B24 VDD 1k
r32b25 B25 VDD 1k
r32b26 B26 VDD 1k
r32b27 B27 VDD 1k
r32b28 B28 VDD 1k
r32b29 B29 VDD 1k
r32b30 B30 VDD 1k
r32b31 B31 VDD 1k
x32 VDD 0 VBP Y32 X32
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15
+ B16 B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28 B29 B30 B31 req_bank

* X where the common-gate buffer holds it, Y 10 mV above
vx0 X0 0 0.7
vy0 Y0 0 0.71
vx32 X32 0 0.7
vy32 Y32 0 0.71

* Newton from zero stalls on the long series chains, so start with gmin stepping
.option noopiter

.control
set num_threads=1
op
let req0_kohm = 0.01 / -i(vy0) / 1e3
let req32_kohm = 0.01 / -i(vy32) / 1e3
echo "req0_kohm = $&req0_kohm"
echo "req32_kohm = $&req32_kohm"
.endc
.end
