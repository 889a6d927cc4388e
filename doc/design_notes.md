# Design notes

Each note records a failure met while the buffer was designed, what caused it and how it was fixed. Figures come from the schematic at the typical corner unless a note says otherwise.

## Miller current lost phase in the damped mirror

The first node model injected the Miller current into the left folding node, so it reached N1 through the NMOS mirror. With part of that mirror used as the N1 damper, the mirror passed only a fraction of the Miller current above the damping corner, and the Miller loop peaked at 45 degrees at best over the load points. The 1:K sink now draws the Miller current from the right folding node, directly above N1, and a replica sink draws the same DC current from the left node.

## N2 damper corner too high

The first N2 dampers were biased through 205 kOhm with 1 pF, a corner near 770 kHz. Below that frequency N2 integrated, and the Miller loop had 36 degrees at 8.4 nF and 0.1 mA and 19 degrees at 5 mA. The bias resistors are now 1 MOhm with 1.9 pF, a corner near 80 kHz.

## PMOS damper fought the load step

A PMOS damper on GP, split from the second stage's mirror, gave good Miller margins but an undershoot of 580 mV. When the output gates fall during a load step, that damper's gate follows them through its capacitor, and the device then sources more current into GP with no bound, against the stage that pulls GP down. NMOS dampers on GP and GN lose at most their own bias current in that direction. The undershoot fell to 140 mV, and the margin was then traded back with a larger Cm2 (4.9 pF) and a 31 kOhm degeneration on M12.

## Damping on GN alone rang

With all N2 damping moved to GN, the load step settled in 140 mV but the Miller loop fell to 5 to 9 degrees at 5 mA. GP and GN are joined only through the floating pair, about 10 kOhm, so damping on GN does not hold GP at a few MHz. GP keeps its own NMOS dampers.

## Operating point settled in false states

Newton's operating point often ended with OUT at a rail or failed with a singular matrix at a damper gate fed by a large rppd from a current-driven node, and gmin and source stepping did not help. Every AC and DC bench now finds its operating point by a 100 us transient from zero (`optran`) and a Newton pass from there. A large L and C cannot open the outer loop for the Miller-loop bench, because that transient never settles, so FB of the measured copy is driven by the output of a closed-loop twin.

## Quiescent current over budget

The first full netlist drew 449 uA. The class-AB replicas ran at a higher current density than MA and MB, which set the output quiescent near 260 uA, and the bias branches, the common-gate buffer and the folding sources each carried more than their budget. The common-gate buffer now runs at 2.5 uA with K = 4, the folding sources at 30 uA a side, the cascode-bias branches at 2.5 uA, and the replica sinks at 2.6 uA.

## Code change kicked the rail by 1.75 V

A code change from 32 to 23 moved the rail by 1.75 V and left it 0.63 V off when the LEDs turned on. The dummies were driven by the SCAN pin's 20 ns edge while the switches follow their slow driver, so the dummies let go about 20 ns before the switches closed and pulled the open string 0.6 V below ground. The common-gate buffer passed that charge, multiplied by K, into the input stage. The dummies now take their gates from a copy of the slow driver fed with the inverted SCAN bit, so both edges move together.

## Sensing mirror set the offset

The first offset run gave 5.9 mV of sigma against a budget near 2 mV. Switching the mismatch on one block at a time put 5.5 mV in the current buffer. The NX mirror, which takes the MX current back out of DN, was 4/2 um and carried 10 uA, and its error reaches FR multiplied by K. The NX mirror is now 24/6 um, the X sinks 6/12 um, the PMOS mirrors under MCB 10/8 um and the 1:K sink units 6/6 um, which brought the current buffer's share to 1.4 mV.

## Systematic offset from the sensing pair

The buffer read 2.2 mV high with no mismatch. MY drained into DN at 0.81 V and MX into the NX diode at 1.15 V, so channel-length modulation gave MY 0.06 uA more, which the 1:K sink passed into FR four times over. The NX diode now runs at the same current density and length as the DN diode, so both drains sit at the same voltage, and the systematic offset is below 0.01 mV.

## Timestep collapse at a code change

With the matched dummy drive, the six-row transient stopped with a timestep of 1e-19 s at the first falling code change at reltol 1e-4. The long transients (scan, frame, stress) run at reltol 3e-4, where they complete and their row-end errors agree with the shorter benches.

## Row turn-off overshoots the rail (open)

When a full row turns off, the LEDs' channel sinks open and the rail loses its 8.4 nF in 100 ns while the output PMOS still sources 5 mA, with the code at 32 and the loop at its slowest. The rail then rises by about 1.7 V in the six-row bench and is still 55 mV off when the next row lights, 5 us later. The code change itself now moves X by less than 0.1 pC. This is listed as open in the pending list: the output stage must sink the released current faster, or the blanking must be longer.
