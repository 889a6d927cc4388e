* Miller capacitor

* OUT driven through 10 Ohm, Y held by an ideal source that reads the current
vout SOURCE 0 dc 2 ac 1
rout SOURCE OUT 10
vy Y 0 dc 0.7
xdut Y OUT 0 miller_cap

.control
set num_threads=1
op
ac lin 1 1meg 1meg
let cc_pf = mag(i(vy) / (v(OUT) - v(Y))) / (2 * pi * 1e6) * 1e12
echo "cc_pf = $&cc_pf"
.endc
.end
