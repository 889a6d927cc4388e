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

## Dampers held the output PMOS on at a load release

When a full row left the rail at once, OUT jumped towards VDD and stayed there for about 2 us before the loop pulled it back (release bench at tt: 5 mA and 8.4 nF removed in 20 ns at code 32, peak 3.28 V). N1 went to the rail at once, so the loop asked for the right thing. The output gates did not follow. The jump of OUT lifts GP through Cm2, and the damper gates follow GP through CDP and CDN, so the two GP dampers sank up to 37 uA and took the whole 31 uA that M14 can push into GP. GP stopped at 2.55 V with the output PMOS still on, and the floating pair passed too little current to lift GN and turn the output NMOS on. The GP dampers now sink through MLP, a 20 uA limit at twice their standing current, and the GN damper through MLN, a 5 uA limit. The same release then peaks at 2.13 V and is back within 20 mV 5 us later. The return step at 8.4 nF overshoots 132 mV at tt against 217 mV before (step bench). The six-row bench had shown the same failure as a 1.7 V rise when a full row turned off.

A series limit degenerates the damper it protects. With the original 2/4 dampers the limit cost 14 degrees of Miller-loop margin at 4.2 nF and 5 mA (51.7 to 37.4 deg, inner bench at tt), so the GP dampers were doubled to 4/4 at 5 uA each. That restores the margin (53.4 deg) and adds 5 uA of supply current.

A class-AB Miller injection was tried as well. The common-gate node X got a diode beside MCB, and the overshoot half of the sensing pair and of the Cc current was mirrored into a PMOS source at FR, so that the injection could rise both ways. It kept the small-signal loop as it was, but its two extra mirror poles cost 11 degrees of Miller-loop margin at the dark point at ff_hot (43.7 to 32.4 deg), and it did not shorten the settling at ss_cold with VREF 2.7 V. It was dropped, because the release was limited by the dampers and not by the injection. The injection therefore stays class A in the overshoot direction, and the step bench prints both of its swings.

## Slow settling tail at ss_cold with VREF 2.7 V

At ss_cold with VREF 2.7 V the 5 mA step settled in 22.2 us against 20. After the undershoot the rail rose about 15 mV above its final level and decayed over 10 us. A 0.5 mA step at the same point showed the same shape at a sixth of the size, so the tail is linear. The outer loop gain there has a phase dip near 20 kHz that the other corners do not show. At 2.7 V out and 3.0 V supply the output PMOS is in triode at 5 mA, its gain Gm3/g_o falls below 1, and the N1 and GP dampers, which above their 80 kHz corners load N1 and GP with about 100 uS and 60 uS, then compete with the Miller capacitance near the code-32 crossing (38 kHz at that corner). This pole-zero pair is the slow tail. Halving RD1 or RDP and RDN (corners twice as high) shortened the settling to 6 to 7 us but cost 9 degrees of Miller-loop margin at 4.2 nF and 5 mA, so the corners stayed. The output PMOS became 500/0.45 (from 250/0.45), which keeps more of its gain in triode, and its class-AB replica M8 scales with it. The settling at that corner is 18.6 us in a step-bench run, with the undershoot at 237 mV. Cm2 grew to 5.9 pF with it, because the wider PMOS adds gate capacitance to GP.

## Slow settling tail at ss, 105 C and 3.0 V

At the crossing of ss, 105 C and a 3.0 V supply with VREF 2.7 V, the 5 mA step settled in 21.7 us against 20 (runs/crossings.md). The rail rose 27 mV above its loaded level about 12 us after the step and decayed with a time constant near 11 us, the same doublet as at ss_cold, made worse by the lower mobility when hot. Hand runs of the step bench at that crossing (`signoff sim signoff/crossings/crossings.toml step --corner ss_hot`, with the cell netlists edited) gave:

| Change | Settling | Undershoot |
|---|---|---|
| none | 21.7 us | 295.9 mV |
| output PMOS 640/0.45, M8 and Cm2 scaled with it | 20.4 us | 286.6 mV |
| RDP 0.5 MOhm | 16.6 us | 301.9 mV |
| RDP 0.7 MOhm | 18.7 us | 299.0 mV |
| RDP 0.8 MOhm | 19.8 us | 297.8 mV |
| RDP 0.7 MOhm with the 640/0.45 PMOS | 17.7 us | 288.8 mV |

A faster GP damper gate shortens the tail, and the wider PMOS keeps more of its gain in triode and pays for the extra undershoot. The last line is kept: MPO is 640/0.45 in 64 fingers, its class-AB replica M8 is 13.333/0.45 (the same 1:48), Cm2 is 7.6 pF (71 x 71 um, scaled with the gate capacitance of MPO), and RDP is 0.7 MOhm. In hand runs with the extracted core the Miller loop also gained margin, 53.4 to 55.6 deg at tt with 4.2 nF and 5 mA and 56.2 to 63.7 deg at the dark point at ff_hot, and the outer loop at tt with 8.4 nF and 0.1 mA went from 74.6 to 77.5 deg. At ss_cold with VREF 2.7 V the step now settles in 15.2 us (18.7 us before), and at the crossing both VREF values settle within 17.7 us with the undershoot at 290.8 mV at most.

## Miller loop at the dark point at ff_hot

With the rail dark at code 32 (20 pF, no load) the Miller loop had 43.4 deg at ff_hot, where its crossing sits near 2 MHz. Cm2 of 5.9 pF (from 4.9 pF) and a sensing tail of 17 uA (from 20 uA, so gm_s and K gm_s fall by 15% to about 5 gm1) lower the Miller-loop gain there. The dark Miller loop has 55.8 deg at ff_hot in an inner-bench run of the candidate circuit, and the lower gm_s also lowers the offset and noise that the sensing pair adds through K gm_s/gm1.

## Rail ran to VDD at power-up

The six-row bench at ss_cold showed the rail at VDD for the first 27 us after power-up. Two causes were found in the start-up bench. With IBIAS late, nothing biases the output gates, GP lags VDD by 1.3 to 1.5 V and the output PMOS charges the rail, until GN rises through the floating pair and the output NMOS pulls it back to VSS. With IBIAS present and a 10 us VDD ramp, GP again lags, because the ramp kicks the GP damper gates up through CDP and the dampers take most of what M14 can push into GP. A power-on hold in the second stage now keeps GP at VDD and GN high while a 1.9 pF node, charged at 0.25 uA from IBIAS, rises, so the rail stays at VSS for about 20 us after the bias arrives. The hold is timed from IBIAS and not from VDD, so it keeps the rail dark only when IBIAS arrives after VDD is up, as in the start-up bench (50 us after the ramp); with IBIAS present during a slow VDD ramp it lets go before VDD is up. The start-up bench then reaches VREF within 10 mV 36 to 42 us after IBIAS arrives, and the rail never rises more than 294 mV above VREF (startup bench at the three corners, 1 us and 100 us ramps).

A rail held at either supply is not an equilibrium. The rail was forced to VDD or VSS through 1 Ohm for 100 us at tt, ss_cold and ff_hot with 8.4 nF, 1 mA and code 32, and then let go. The output stage drove it back at full strength at every corner (20 to 59 mA into the hold), and it was within 10 mV of VREF 13 to 58 us after release. Newton from a nodeset at either rail did not converge to an operating point there. The states seen earlier were transient operating points cut short while the rail was still at VDD.

## Rail not back at LED turn-on (open)

With the row change of the pin table (5 us of blanking), the rail is 18 to 41 mV off when the LEDs turn on with dark rows held and 58 to 128 mV off with dark rows floating (scan bench at the three corners), against 10 mV. Large rail events rail N1: the release when a full row's current stops, and the dip when the next row's line is switched onto the rail and charged. The N1 damper gate (G1) and the GP and GN damper gates then return to their bias through 1 MOhm with time constants of 2 to 3 us, and while they do the dampers inject tens of microamps that the loop can cancel only slowly at high codes, where the code-32 loop crosses at 46 to 77 kHz on a dark rail. Three further row-change sequences were tried in hand runs of the scan bench at tt with dark rows floating, on the schematic, with only the sequence parameters of benches/lib/matrix.spice changed:

| Attempt | Sequence | Worst error at turn-on |
|---|---|---|
| 1 | the pin table's sequence, 5 us blanking | 65 mV |
| 2 | code to 0 at 0.6 us, next row at 1.0 us, code set at 5.0 us, 9 us blanking | 67 mV |
| 3 | row switch opened 0.2 us before the sinks stop, code to 0 with it, 5 us blanking | 77 mV |
| 4 | sinks ramped over 2 us, row gates ramped over 2 us, 8 us blanking | 78 mV |

None brings the rail within 10 mV, because each leaves one event large enough to rail N1 within a few microseconds of the turn-on.

The error at the turn-on is set by the N1 damper. M5b and M5c feed FR, so an offset of their gate G1 from VBP is an offset current at the folding node, and the input pair can only cancel it with an input error of gm5 (G1 - VBP)/gm1. In a hand run of the scan bench at tt (`signoff sim signoff/arkdamp.toml scan --corner tt -j 2`, then its run.sp copied with G1, N1, GP, GN and the damper gates saved) the error 50 ns before each turn-on follows G1:

| Row turned on | Dark rows | G1 - VBP | Error at turn-on |
|---|---|---|---|
| 2 | floating | -53 mV | -22.6 mV |
| 3 | floating | -122 mV | -67.3 mV |
| 4 | floating | -82 mV | -49.4 mV |
| 3 | held | -61 mV | -27.4 mV |

G1 is pulled off VBP in two ways. When the full row's current stops, N1 sits at VDD for about 0.9 us, G1 relaxes towards VBP through RD1 during that time, and G1 lands below VBP when N1 comes back. GP also moves for good from its lit level (2.16 V at 5 mA) to its dark level (2.64 V), which kicks the GP damper gate GDP up by 0.39 V. While GDP relaxes, the GP dampers sink up to 10 uA more, N1 must stay 0.1 to 0.4 V high to make M14 supply it, and as N1 drifts back over 3 us, CD1 carries G1 below VBP with it.

Six damper changes were tried in the same hand runs at tt with dark rows floating, each made in the copied netlist of the cells and none in the schematics. The clamp of attempt 8 and the limited returns of attempts 9 and 10 were behavioral sources, to test the principle before drawing it in devices:

| Attempt | Change | Worst error at turn-on |
|---|---|---|
| 5 | two sg13_hv_pmos diodes (4/1, body to source), antiparallel across RD1 | 82.5 mV (30.6 mV held) |
| 6 | RDP at 0.5 MOhm, GP damper corner at 160 kHz | 87.4 mV |
| 7 | RDP at 0.25 MOhm | 68.9 mV |
| 8 | N1 held within 0.25 V of its dark level by an ideal clamp | 1685 mV |
| 9 | RD1 replaced by an ideal return of 1 MOhm that limits at 50 nA | 52.5 mV, G1 above VBP |
| 10 | the same limited return for RD1, RDP and RDN | 281 mV, large-signal oscillation |

The diodes across RD1 make the error larger, because they let CD1 charge through the whole N1 excursion, so G1 lands further from VBP when N1 returns, and what is left below the diodes' 0.5 V still returns through 1 MOhm. A faster GP damper gate removes the GDP tail (GDP back at its bias 2.5 us after the row ends with 0.25 MOhm) but not the windup of G1 while N1 sits at VDD. The N1 clamp shows that the second stage needs the full range of N1 to sink a full row's release, and a clamp that tracks the dark level of N1 and stays off in normal operation would have to sit about 0.4 V away to keep its leakage below the conductance of N1. The limited return stops the windup, but it leaves the dampers cut off for as long as their gates are far from their bias, and the loop then bounces for several microseconds, or oscillates when all three dampers are limited. The dampers must therefore stay linear through the large events, and a fix has to keep N1 from carrying the damper gates off their bias in the first place. None of these changes was kept, so the circuit and the other rows stand as before, and the row stays open in the pending list with its best figure.

Attempts 11 onward put that principle into kit devices, in the same hand runs but with the schematic netlist of the input stage in place of its extraction, and report the worst error at turn-on of rows 1 to 4. The run.sp of `signoff sim signoff/arkdamp.toml scan --corner tt -j 2 --out RUN` was copied with its control section cut to one condition per run (held or floating, 3 rows after row 0) and the cell changes below. This copy reads 68.4 mV floating and 28.3 mV held at tt with no change, against 67.3 and 27.4 mV with the extracted input stage. Three flags were used:

| Detector | Cell | Devices | Trip point |
|---|---|---|---|
| Replica of M12 and R12 at a quarter of their current (1/20 NMOS, two halves over one 120 um rppd), against PMOS loads on VBP | input_stage | 7/4 load, 3.5 uA | N1 about 0.12 V above its level |
| Same replica, second half | input_stage | 5.4/4 load, 2.7 uA | N1 about 0.12 V below its level |
| Mirror of the M12 current off P2 (one 4/4 unit), against an NMOS sink on IBIAS | second_stage | 2.6/4 or 2.3/4 sink | M12 current 1.31 or 1.16 times its level |

The first freezes G1 by opening a 2/1 PMOS switch between RD1 and VBP. The second resets the GP and GN damper gates, through 0.5/8 NMOS switches from GDP and GDN to IBIAS, because GP moves for good from its lit to its dark level at a row end.

| Attempt | Change | Floating | Held | Row ends |
|---|---|---|---|---|
| 11 | RD1 opened while N1 is high | 63.2 mV, G1 36 mV above VBP | not run | not read |
| 12 | 11, and GDP and GDN reset while the M12 current is above 1.31 times its level | 3.7 mV | 10.3 mV (row 1) | 3.8 mV |
| 13 | 12 with RD1 also opened while N1 is low, and the damper gates also reset while the M12 current is below 0.8 times its level | 5.9 mV | 42.8 mV | 1.2 mV |
| 14 | 13 without the reset at low current | not run | 9.3 mV | 2.4 mV |
| 15 | 14, and RDP and RDN opened (1/1 NMOS in series) while the M12 current is below 0.8 times its level | 12.5 mV; 36.6 mV at ss_cold | 6.6 mV | 27.7 mV |
| 16 | 15 with the N1 flags combined by a NAND gate into one switch | 12.4 mV at ss_cold | stopped at 144 us at tt, with the reset of 17 | 117 mV at ss_cold |
| 17 | 14 with the NAND gate of 16 and the high-current reset at 1.16 times | 2.35 mV; 3.16 mV at ss_cold; 3.27 mV at ff_hot | 5.96 mV; 6.13 mV at ff_hot; stopped at 34.5 us at ss_cold | 2.4 mV; 6.7 mV at ss_cold; 2.1 mV at ff_hot |

Attempt 11 alone leaves N1 0.1 V high at the turn-on while GDP relaxes, and the frozen G1 follows it, so the damper gate reset is needed as well. Resetting the damper gates during the short dip when a row switch closes onto a held line (attempt 13) leaves them off their bias when GP comes back, because GP returns to its earlier level. Opening RDP and RDN at a dip (attempts 15 and 16) holds GDP low through the turn-on dip of a full row, and the rail then stays 0.1 to 0.2 V low through the lit row. In attempt 16 the held run at tt stopped at 144 us with a timestep too small in the LED model while the rail was 0.11 V low. In attempt 15 the lower N1 flag drove the PMOS switch from the replica drain, which at ss_cold only falls to 0.86 V against a VBP of 1.88 V. That switch barely conducts, so G1 sat 45 mV above VBP before any event. An inverter and a NAND gate (attempt 16) give the switch a full swing.

A frozen damper gate is a latch risk. If the frozen offset holds N1 beyond a threshold, the return never closes. This is what held the rail low in attempts 15 and 16.

Attempt 17 meets the turn-on row in both conditions at tt and ff_hot and with dark rows floating at ss_cold. Its worst row end is 6.7 mV, at ss_cold with dark rows floating. With dark rows held at ss_cold, the run stopped at 34.5 us with a timestep too small in the LED model, before any row event, where the same run without the change completes (19.5 mV). N1 sits below the lower threshold through the power-on hold, so G1 stays frozen from power-up. When the freeze lets go at 34 us, G1 lands 0.29 V above VBP and the rail rises 0.14 V past VREF. The lower freeze must therefore be bounded in time, or kept off during the power-on hold.

Attempts 18 to 21 bring the power-on hold into the input stage. The second stage passes HOLD, an inverted copy of BOK, to the input stage, where MSK closes the G1 return through the hold whatever the N1 flag says. The hand runs are made as for attempts 11 to 17, on the schematic of the input stage, with dark rows held, and also give the time at which the rail is last more than 10 mV from VREF before the first code change (VDD ramps over 10 us from 0, the hold lets go near 20 us). The same copy with no change settles at 36 us at tt.

| Attempt | Change | Held, rows 1 to 4 | Rail settled |
|---|---|---|---|
| 18 | 17 with HOLD, MSK, and a PMOS (MTG, 2/1) that ties G1 to N1 while HOLD is high | 4.48 mV at tt | 62 us at tt |
| 19 | 18 without the lower N1 flag: one replica device on 240 um of rppd, an inverter in place of the NAND gate | 8.59 mV at tt, 9.03 mV at ss_cold | 37.9 us at tt, no latch at ff_hot in the scan bench |
| 20 | 19 with MKP and MKN driven from a buffered copy of HOLD | 8.58 mV at tt | 37.7 us at tt |
| 21 | 19 without MTG | 8.60 mV at tt, 10.21 mV at ss_cold, 7.34 mV at ff_hot (extracted input stage) | 40 us at tt, 37 us at ss_cold, 34 us at ff_hot |

In attempt 18 MTG holds N1 at 2.09 V through the hold, 0.17 V below its dark level at tt, so the lower flag trips as soon as the hold lets go. The frozen G1 then follows N1 down, M5b and M5c feed FR with all the current that the input pair can steer away, and N1 stays within 0.2 V of where it was. The loop cannot ask for the rail, which rose 20 us later than without the change. A freeze holds N1 near the level it had when it froze, and this is harmless only while that level lies outside the flag's own band. Attempt 19 therefore drops the lower flag. With MTG its start-up at tt has no ring: the rail rises from 25 to 30 us, overshoots 166 mV and settles at 37.9 us, with 113 timepoints in the 10 us after the release. Driving MKP and MKN from a buffered copy of HOLD (attempt 20) changed nothing, because GN falls over 5 us after the hold lets go, slowed by its 7 uA sink and not by MKN.

Attempt 19 was drawn and run through the scan bench with the extracted input stage (`signoff sim signoff/arkdamp.toml scan --corner C -j 1`). It met the turn-on row at tt (8.53 mV held, 5.53 mV floating) and missed it by 0.26 mV at ss_cold (10.26 mV held, 9.05 mV floating), but at ff_hot the rail never left VSS. There N1 has its level at 2.26 V against a VBP of 2.66 V, and MTG holds N1 where M5b and M5c replace the steered tail current, 0.19 V below VBP, which is above the upper threshold. The upper flag trips when the hold lets go, and the freeze then holds N1 above the threshold for good, with GP at 3.36 V. The tie to N1 puts CD1 near 0 V only where the dark level of N1 lies near VBP, as at tt. Without MTG (attempt 21) the rail comes up at all three corners, but G1 again lands above VBP when the hold lets go (1.2 V at tt), so the ring after the hold and its share of the operating-point transient stay as before.

With attempt 21 and the extracted input stage, the scan bench reads 8.60 mV held and 5.41 mV floating at tt, 10.21 mV held and 8.50 mV floating at ss_cold, and 7.34 mV held and 5.63 mV floating at ff_hot, against 79, 57 and 77 mV before. The held run at ss_cold misses the row by 0.21 mV. Its worst row in the hand run follows a dark row, so the error there comes from the dip when a row switch closes onto a held line, which is the event that the lower flag covered in attempt 18. The lower flag can come back once its freeze is bounded in time, for example by a node that a small current charges while the flag is set, so that a start-up after the hold is not mistaken for a dip.

Attempt 21 was put into the schematics and the drawn input stage as follows:

| Device | Cell | Size | Purpose |
|---|---|---|---|
| MRH, RR | input_stage | NMOS 1/20, rppd 0.5/240 | replica of M12 and R12 at a quarter of their current, gate on N1 |
| MLH | input_stage | PMOS 7/4 on VBP | 3.5 uA load, so DH falls once N1 is 0.12 to 0.15 V above its level |
| MEP, MEN | input_stage | 0.5/1 | inverter from DH to E |
| MSH | input_stage | PMOS 2/1 | opens the return of RD1 to VBP while E is high |
| MHP, MHN | input_stage | 0.5/1 | inverter from HOLD to HOLDB |
| MSK | input_stage | PMOS 2/1 | closes the return of RD1 while HOLD is high |
| MFP, MFN | second_stage | PMOS 4/4 off P2, NMOS 2.3/4 on IBIAS | FH rises once the M12 current passes about 1.16 times its level |
| MRP, MRN | second_stage | NMOS 0.5/8 | pull GDP and GDN to IBIAS while FH is high |
| MBP, MBI | second_stage | PMOS 2/0.45, NMOS 0.3/10 | HOLD, the inverse of BOK, falls near BOK = 2.45 V at tt, where MKP starts to let GP go |

| Port | Cell | Direction | Function |
|---|---|---|---|
| HOLD | second_stage | output | high while the power-on hold keeps the rail dark |
| HOLD | input_stage | input | closes the G1 return while high |

The GP and GN damper gates get no treatment through the hold. GDN is kicked about 1.2 V below its bias when GN falls from VDD to its level after the hold, but the damper gates are back at their bias within 4 us, long before the first row, and GP falls over several microseconds, which kicks GDP by less than 0.2 V.

Attempt 21 was taken out again before it landed. In a clean-clone CI run of it (2026-12-24, stopped after 20 minutes) the operating-point transient of the Miller-loop and outer-loop benches took 200 to 290 s a run instead of about 95 s, one Miller-loop run took 746 s, and two runs failed with too small a timestep (Miller loop at tt with 4.2 nF, 0.1 mA and VREF 2.7 V, outer loop at ff_hot at the same point), so the buffer lost its operating point at points the specification rows need. The circuit is back to the one before attempt 18, with the output PMOS at 640/0.45 and RDP at 0.7 MOhm, where the error at turn-on is 57 to 79 mV over the three corners (`signoff run signoff/arkdamp.toml`, 2026-12-24). The flag logic needs a form whose transient from zero settles as easily as the rest of the buffer, and the lower flag a bound in time, before the freeze can return.

## Reference change lit a selected row

With dark rows held, the frame read 28.6 mV at the end of the slot where VREF ramps from 1.5 to 2.7 V (frame bench at tt), against 1.7 mV or less at every other row end. In a hand run at tt with one row selected over 31 held rows at code 0, the rail was 18 mV low 10 us after the ramp, while the columns rose from 0.55 to 1.68 V. The rising rail forward-biases the selected row's LEDs, which charge every column's 31 held dark LEDs, so those LEDs light and the rail carries several nF at code 0, a code below the map of that load. No change of the buffer can make that allowed. The matrix contract in the README now changes VREF only with every row switch open, and the frame keeps that slot's line open and held. The frame then reads 1.69 mV (frame bench at tt).

## Device voltage at a row select (open)

The stress bench takes the largest voltage between two terminals of any one device. With the slow gate drivers it read 3.68 V with dark rows floating and 3.73 V with them held at ff_hot, against 3.6 V. When a row switch closes onto a held line at VSS, the 2.7 V rail falls by 1.36 V in 15 ns, Y and the string nodes follow it by 0.55 V, and the gate capacitance of the switches and their dummies pulled the dummy gates 0.14 V below VSS and the switch gates 85 mV above VDD, because the long series devices of those drivers could not hold them.

Four driver variants were run in the stress bench at ff_hot, on the schematic:

| Gate drivers | Worst device voltage | Worst device |
|---|---|---|
| one inverter a node, PMOS 0.3/3, NMOS 0.3/10 | 3.82 V | dummy driver PMOS, DGATE 0.22 V below VSS |
| minimum inverters, 0.3/0.4 and 0.3/0.45 | 3.63 V | switch gate 33 mV above VDD at the 32 to 0 code change |
| minimum inverters, switch pull-up 1/0.4 | 3.69 V | dummy gate 87 mV above VDD, kicked by the faster switch edge |
| minimum inverters, switch pull-up 0.3/1 | 3.72 V | switch gate above VDD, held less firmly |

The minimum inverters are kept. A stiffer driver on one gate speeds its edge and kicks the other gate further, so any driver leaves a few tens of millivolts past the rails at the instant of a full code change, and at ff_hot the rails are the 3.6 V bound itself. The row stays open in the pending list with 3.63 V.

## Slow gate drivers set the simulation time

Each bit slice drove its switch and its dummies through current-starved inverters with long series devices, 17 devices a slice and 544 in the bank, which gave 50 to 80 ns edges. Stripping those drivers from a copy of the pm deck (tt, 8.4 nF, 5 mA) cut its 60 us operating-point transient from 37 s to 10 s at the same iteration count, so the drivers set about three quarters of the simulation time of every bench. The slices now use three minimum inverters (SCANB, GATE and DGATE) and one pull-up device, 7 devices a slice, and the same transient takes 19 s against 48 s before. A first version kept slow edges through single long devices (PMOS 0.3/3, NMOS 0.3/10). With fast edges the switch and dummy charges cancel within about a nanosecond, before the loop can answer. At tt on the schematic the code-change excursion is 23 mV against 55 mV with the slow single devices. Over the three corners with the extracted core (`signoff run signoff/arkdamp.toml`, 2026-12-23) the row change stays about where the long series drivers had it: code-change excursion 18 to 42 mV (37 mV worst before), error at LED turn-on 67 to 111 mV with dark rows floating (58 to 128 mV before) and 20 to 45 mV with them held (18 to 41 mV), and the scan row 7.4 mV worst (7.1 mV). The SCAN pull-up is now one 0.4/10 device, which sources 0.15 uA instead of 0.1 uA and adds 1.5 uA to the quiescent current (319.6 uA).

## Operating point still needs the transient

Newton from zero fails at every small-signal bench. It also failed, through gmin and source stepping, with a nodeset on all 748 circuit nodes taken from a converged operating point of the same deck (pm at tt, 8.4 nF, 5 mA, VREF 2.7 V), so the benches keep the transient operating point, which signoff notes on each. Its cost is set by the devices evaluated at each Newton step, most of them in the Req bank's 32 bit slices (see the gate drivers above). KLU was no faster than the default solver (53.5 s against 55.8 s for a 50 us transient). The small-signal benches now stop that transient at 60 us instead of 100 us, after the power-on hold has let go and the rail has settled, which saves about a quarter of each run. A looser reltol of 1e-3, or trtol 30, would save more but makes the transient fail with too small a timestep at tt at 20 pF. The offset bench runs the same 60 us, because its figure is the operating point itself, and at 50 us it read 31 uV off its value at 100 us (tt, VREF 1.5 V). A cheaper twin for the Miller-loop bench, with the switches and resistors of the Req bank but no dummies, cut that bench's cost but put the measured copies 0.1 to 1 V off the twin's rail (tt): the leakage of the dummies' junctions moves the offset by microvolts, and the open-loop copies amplify that, so the twin stays an exact copy. A longer largest timestep (1 us or 2 us instead of 400 ns) left the six-row frame no faster, because its timesteps are set by the truncation error at the row changes.

Where that transient spends its time was measured with `rusage` on copies of the offset deck at tt (20 pF, code 16, extracted core). Device evaluation takes 28 of its 35 s, over 9490 Newton iterations. Of the 1937 accepted timepoints, about 1300 fall in the 5 us after the power-on hold lets go, where the rail rings at about 3 MHz with 250 mV peak to peak. During the hold N1 sits near 0.4 V, while G1 is held at VBP through RD1, so CD1 charges to about 1.8 V. When the hold lets go, N1 returns to its level and carries G1 about 1.8 V above VBP, which cuts the N1 damper off until RD1 has discharged CD1, and N1 swings from rail to rail meanwhile. The GP and GN damper gates are kicked off their bias in the same way, by 0.4 V and 1.7 V. In a hand run on the schematic where an ideal 1 kOhm tied G1 to N1 until the hold let go, the rail rose without ringing, though about 5 us later and more slowly, and a 30 us transient from zero needed 1810 timepoints instead of 2994. The same windup sets the error at LED turn-on (see above).

Seven cheaper routes to the same operating point were tried by hand on these decks, and none was kept:

| Attempt | Result |
|---|---|
| trapezoidal integration, 1.2 us step | 32 to 42% faster, but the transient failed with too small a timestep at the Miller-loop bench (20 pF), the outer-loop bench (4.2 nF, 5 mA) and four offset samples at VREF 2.7 V |
| trapezoidal integration with xmu 0.4 | failed at 20 pF as well |
| gear with a 1.2 us step | no faster, since truncation error sets the step |
| plain Newton with one hold device removed, or BOK tied to VDD through 1 GOhm | converged in 5 to 7 s on the schematic with the same offset within 0.2 uV, but not with the extracted core |
| rshunt of 1e12 on every node | converged on the schematic (2 uV off) but moved the extracted core's offset by 77 uV, and 1e13 failed |
| a 40 us transient for the AC benches | 10% faster, but the phase margin moved by 0.2 deg and the rail was 1.3 mV off (tt, 8.4 nF) |
| KLU, or device bypass | KLU took more iterations (89 s against 76 s, Miller-loop bench at 8.4 nF), and bypass changed nothing |

Closing the measured copies of the Miller-loop bench through their own output until 45 us, and only then driving FB from the twin, gave exactly the same figures but only 9% less time, so the bench keeps the twin from the start.

## Output noise above the stretch row

The output noise at 20 pF, code 0 and 0.1 mA is 103.4 uVrms from 10 Hz to 1 MHz at tt with VREF 1.5 V, against the stretch row's 100 uV, and up to 119 uV at ff_hot (noise bench). A .noise run of the same point at tt with every device's contribution printed gives the largest ones:

| Device | Block | Contribution (uVrms) |
|---|---|---|
| M0, IBIAS diode | bias_tree | 47.7 |
| RDP, GP damper bias resistor (kT/C of CDP) | second_stage | 45.3 |
| MSX1, MSX2, MSY1, MSY2, sensing pair | current_buffer | 64.7 together |
| MNX, MNXO, NX mirror | current_buffer | 43.8 together |
| M13a to M13e, GP source | second_stage | 43.5 together |
| M14a to M14f | second_stage | 39.8 together |
| M15a to M15c | second_stage | 31.2 together |
| Ra (rsil) | req_bank | 23.5 |
| M13, M15, bias mirrors | bias_tree | 23.2 each |

No single source dominates. The IBIAS diode's noise reaches every current in the buffer, the RDP term is the kT/C noise of the 1.9 pF damper capacitor and only falls with a larger capacitor, and the sensing pair's noise reaches the input through K gm_s/gm1, which the dark Miller-loop margin already pulled down. Each reduction found costs area in a compensation or damping capacitor or moves a loop that the phase-margin rows hold, so the stretch row stays missed.

## Model Miller loop off the transistors at code 32

The model bench compared only the outer loop at first, and the model's Miller loop fell to 42.8 deg at code 32 with two LEDs at tt (41.2 deg at ff_hot), below the grid row's 45. Against the transistors' Miller loop at the twelve load points, a model with that Miller network came within 2.6 deg at tt, although its fit left up to 55 dB and 162 deg between model and block (the OUT to MIL transfer alone 19 dB off at code 0) and gave K = 2.8 against the circuit's 4. The node model drew the sensing pair as an ideal differential stage: it had no tail node, so the gate-source capacitance of the four 300/1.5 devices to their shared tail and their gate-drain capacitance to DN and NX were missing. These couple Y and X around Req and feed Y straight into DN above a few hundred kHz, where the Miller loop crosses at light loads. The fits also weighted every point up to 100 MHz alike, so the blocks' response there, with feedthrough and poles that the node model leaves out, pulled the parameters that set the crossings.

The node model now has the tail node TS with the pair's gate-source, gate-drain and tail capacitances, fitted from the Miller network's block runs. Every block fit stops at 10 MHz. The Miller network fit then leaves 0.7 dB and 10 deg at worst (at 10 MHz) and gives K = 4.07. The gaps the bench had listed are closed as well: M14 is its own transconductance from P2 (6 fingers against 5 for M13), carried with the gain and time constant of P2, whose impedance level the blocks cannot observe. The GP damper MDP is an NMOS from GP with its gate through RDP to the bias, GN has its own conductance, and OUT its own capacitance. The driver's parameters are kept at every entry of the output table (0.1, 1 and 5 mA at both VREF values) and interpolated for each point, where before only Gm3, the output conductance and c_out were, because the second stage's and the output PMOS's small-signal values move with the load current.

The model now follows the transistors over the twelve points within 1.49 deg on the outer loop and 4.92 deg on the Miller loop at tt, 0.88 and 4.91 deg at ss_cold, and 1.22 and 5.64 deg at ff_hot. The Miller loop remains 4 to 5.6 deg optimistic where it crosses near 0.5 to 1 MHz (5 mA, and code 32 with few LEDs), although every block fit is within 1 deg there. The transistors' own Miller loop at the grid's worst point, code 32 with two LEDs at 0.21 mA and VREF 1.5 V, has 47.7 deg at 1.09 MHz at tt, where the model gives 52.2 deg and the model before these changes gave 42.8 deg. The remaining gap therefore comes from coupling between blocks that the block runs hold off with ideal bias sources (VBP and IBIAS carry AC in the buffer), and it is open.

The Miller loop of the transistors is read from a current injection where the Miller current enters the input stage, in closed loop, with FB's share taken off through the outer run of the same point. At tt the voltage injection of the Miller-loop bench changed no margin by more than 0.01 deg at any of the twelve points, because the 1:K sink's drain at MIL has far more impedance than FR, so the bench leaves it out. Two runs of one buffer at each point cost less than the three copies of the Miller-loop bench, and less than one process with the three copies, which took 64 s against 17 s for one copy at 8.4 nF and 112 s against 27 s at 20 pF (tt, alone on the machine): the device evaluations scale with the copies, the matrix factorisation grows faster. A loop deck that started three copies from the nodesets of one transient operating point converged at code 32 but not at codes 0 and 23, as the note above found for the pm deck.

These figures were taken on the circuit with the 500/0.45 output PMOS. With the 640/0.45 PMOS, the 7.6 pF Cm2 and RDP at 0.7 MOhm, the clean-clone CI run of 2026-12-24 gives the model within 1.76 deg on the outer loop and 2.55 deg on the Miller loop at tt, 1.28 and 3.33 deg at ss_cold, and 2.19 and 3.16 deg at ff_hot, and the model's worst margin over the allowed grid is 55.25, 55.35 and 55.0 deg. The transistors' Miller loop at code 32 with two LEDs (348 pF, 0.21 mA, VREF 1.5 V) has 52.0 deg at ff_hot on that circuit (`signoff sim signoff/arkdamp.toml inner --corner ff_hot` at that point).
