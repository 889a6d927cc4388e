# Corner crossings

Written by signoff/crossings/record.sh (`make crossings`) from signoff's own table and values; do not edit it by hand.

The command was `signoff run signoff/crossings/crossings.toml -j 3`, started at 2026-12-23 12:20 UTC on commit 77081e0.
The working tree differed from that commit in: Makefile README.md benches/frame.sp benches/lib/matrix.spice benches/lib/stress.py benches/scan.sp benches/stress.sp doc/design_notes.md signoff/arkdamp.toml tests/test_stress.py .
It took 3736.91 s wall, 10986.49 s user CPU. Its last line was:

```
SIGNOFF FAIL crossings (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
```

## Rows

Worst value of each row over the crossings, as signoff's spec/table.md gives it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quiescent current with no load; the specification states it at typical, 3.3 V and 27 C | at most 350 | 324.44 | uA | ff_hot_low | 314.37 | 324.44 | met on the schematic |
| Input offset without mismatch, 1 mA, code 16, held to the bound of the offset row | at least -10, at most 10 | 1.404 | mV | ss_hot vref=1.5 | -0.18633 | 1.404 | met on the schematic |
| Outer-loop phase margin at 8.4 nF and code 32, 0.1 and 5 mA | at least 45 | 62.861 | deg | ff_hot_low cload=8.4e-09 code=32 iload=0.0001 vref=1.5 | 62.861 | 107.76 | met on the schematic |
| Miller-loop phase margin at 8.4 nF and code 32, 0.1 and 5 mA | at least 45 | 55.516 | deg | ff_cold_high cload=8.4e-09 code=32 iload=0.005 vref=1.5 | 55.516 | 101.6 | met on the schematic |
| Outer-loop phase margin with the rail dark at code 32: 20 pF and no load | at least 45 | 110.39 | deg | ff_wcs cload=2e-11 code=32 iload=0 vref=1.5 | 110.39 | 115.16 | met on the schematic |
| Miller-loop phase margin at the same dark point | at least 45 | 51.544 | deg | ff_cold_high cload=2e-11 code=32 iload=0 vref=1.5 | 51.544 | 64.105 | met on the schematic |
| Undershoot for a 0.1 to 5 mA step with 100 ns edges | at most 300 | 296.71 | mV | ss_hot vref=1.5 | 195.54 | 296.71 | met on the schematic |
| Settling within 10 mV after the same step | at most 20 | 21.741 | us | ss_hot vref=2.7 | 10.791 | 21.741 | missed on the schematic |
| Overshoot for the 5 to 0.1 mA return step | at most 300 | 570.35 | mV | ss_hot vref=1.5 | 98.649 | 570.35 | missed on the schematic (stretch) |
| Settling within 10 mV after the return step | at most 20 | 26.41 | us | ss_hot vref=1.5 | 11.43 | 26.41 | missed on the schematic (stretch) |
| Change of the rail over 0 to 5 mA | at most 5 | 1.507 | mV | ss_hot vref=2.7 | 0.057 | 1.507 | met on the schematic |
| Time from IBIAS arriving, 50 us after VDD, until the rail stays within 10 mV of VREF | at most 60 | 45.573 | us | ff_wcs ramp=0.0001 vref=1.5 | 31.994 | 45.573 | met on the schematic |
| Largest rise of OUT above VREF once VDD has passed VREF | at most 300 | 274.08 | mV | ff_hot_low ramp=0.0001 vref=1.5 | 104.09 | 274.08 | met on the schematic |

## Failures and notes

```
        note: this configuration includes no locked *.limits.toml, so its limits are its own
        fail settling: 21.7411 us (at most 20) at ss_hot vref=2.7; 14 values from 10.791 to 21.741, 1 outside
        note: bias_tree, second_stage, output_stage, current_buffer: simulated from the SPICE netlist, with no layout extracted
        note: stretch row return_overshoot, missed on the schematic: 570.345 mV (at most 300) at ss_hot vref=1.5; 14 values from 98.649 to 570.35, 1 outside
        note: stretch row return_settling, missed on the schematic: 26.4102 us (at most 20) at ss_hot vref=1.5; 14 values from 11.43 to 26.41, 2 outside
        note: bench offset: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
        note: bench pm: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
        note: bench inner: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
```

## Every value

signoff's spec/values.csv, one line for each crossing and point.

```
row,where,value,unit,netlist
quiescent_current,ss_hot,317.883,uA,schematic
quiescent_current,ff_hot_low,324.442,uA,schematic
quiescent_current,ff_cold_high,314.373,uA,schematic
quiescent_current,sf,317.796,uA,schematic
quiescent_current,fs,318.434,uA,schematic
quiescent_current,ff_wcs,322.042,uA,schematic
quiescent_current,ss_bcs,314.454,uA,schematic
offset_systematic,ss_hot vref=1.5,1.40399,mV,schematic
offset_systematic,ss_hot vref=2.7,1.23155,mV,schematic
offset_systematic,ff_hot_low vref=1.5,-0.186326,mV,schematic
offset_systematic,ff_hot_low vref=2.7,-0.175033,mV,schematic
offset_systematic,ff_cold_high vref=1.5,-0.13829,mV,schematic
offset_systematic,ff_cold_high vref=2.7,-0.134213,mV,schematic
offset_systematic,sf vref=1.5,-0.121826,mV,schematic
offset_systematic,sf vref=2.7,-0.121481,mV,schematic
offset_systematic,fs vref=1.5,-0.128025,mV,schematic
offset_systematic,fs vref=2.7,-0.126603,mV,schematic
offset_systematic,ff_wcs vref=1.5,0.643368,mV,schematic
offset_systematic,ff_wcs vref=2.7,0.649645,mV,schematic
offset_systematic,ss_bcs vref=1.5,-0.151971,mV,schematic
offset_systematic,ss_bcs vref=2.7,-0.147136,mV,schematic
phase_margin,ss_hot cload=8.4e-09 code=32 iload=0.0001 vref=1.5,70.635,deg,schematic
phase_margin,ss_hot cload=8.4e-09 code=32 iload=0.0001 vref=2.7,72.0461,deg,schematic
phase_margin,ss_hot cload=8.4e-09 code=32 iload=0.005 vref=1.5,104.634,deg,schematic
phase_margin,ss_hot cload=8.4e-09 code=32 iload=0.005 vref=2.7,89.7171,deg,schematic
phase_margin,ff_hot_low cload=8.4e-09 code=32 iload=0.0001 vref=1.5,62.8611,deg,schematic
phase_margin,ff_hot_low cload=8.4e-09 code=32 iload=0.0001 vref=2.7,64.6264,deg,schematic
phase_margin,ff_hot_low cload=8.4e-09 code=32 iload=0.005 vref=1.5,106.959,deg,schematic
phase_margin,ff_hot_low cload=8.4e-09 code=32 iload=0.005 vref=2.7,94.7367,deg,schematic
phase_margin,ff_cold_high cload=8.4e-09 code=32 iload=0.0001 vref=1.5,77.8783,deg,schematic
phase_margin,ff_cold_high cload=8.4e-09 code=32 iload=0.0001 vref=2.7,80.1621,deg,schematic
phase_margin,ff_cold_high cload=8.4e-09 code=32 iload=0.005 vref=1.5,107.564,deg,schematic
phase_margin,ff_cold_high cload=8.4e-09 code=32 iload=0.005 vref=2.7,107.763,deg,schematic
phase_margin,sf cload=8.4e-09 code=32 iload=0.0001 vref=1.5,74.7744,deg,schematic
phase_margin,sf cload=8.4e-09 code=32 iload=0.0001 vref=2.7,76.7368,deg,schematic
phase_margin,sf cload=8.4e-09 code=32 iload=0.005 vref=1.5,106.258,deg,schematic
phase_margin,sf cload=8.4e-09 code=32 iload=0.005 vref=2.7,105.488,deg,schematic
phase_margin,fs cload=8.4e-09 code=32 iload=0.0001 vref=1.5,74.3941,deg,schematic
phase_margin,fs cload=8.4e-09 code=32 iload=0.0001 vref=2.7,76.474,deg,schematic
phase_margin,fs cload=8.4e-09 code=32 iload=0.005 vref=1.5,106.485,deg,schematic
phase_margin,fs cload=8.4e-09 code=32 iload=0.005 vref=2.7,105.61,deg,schematic
phase_margin,ff_wcs cload=8.4e-09 code=32 iload=0.0001 vref=1.5,79.7288,deg,schematic
phase_margin,ff_wcs cload=8.4e-09 code=32 iload=0.0001 vref=2.7,81.5589,deg,schematic
phase_margin,ff_wcs cload=8.4e-09 code=32 iload=0.005 vref=1.5,106.223,deg,schematic
phase_margin,ff_wcs cload=8.4e-09 code=32 iload=0.005 vref=2.7,105.563,deg,schematic
phase_margin,ss_bcs cload=8.4e-09 code=32 iload=0.0001 vref=1.5,68.0069,deg,schematic
phase_margin,ss_bcs cload=8.4e-09 code=32 iload=0.0001 vref=2.7,70.2106,deg,schematic
phase_margin,ss_bcs cload=8.4e-09 code=32 iload=0.005 vref=1.5,106.479,deg,schematic
phase_margin,ss_bcs cload=8.4e-09 code=32 iload=0.005 vref=2.7,105.438,deg,schematic
miller_loop_phase_margin,ss_hot cload=8.4e-09 code=32 iload=0.0001 vref=1.5,74.2911,deg,schematic
miller_loop_phase_margin,ss_hot cload=8.4e-09 code=32 iload=0.0001 vref=2.7,75.2366,deg,schematic
miller_loop_phase_margin,ss_hot cload=8.4e-09 code=32 iload=0.005 vref=1.5,61.6686,deg,schematic
miller_loop_phase_margin,ss_hot cload=8.4e-09 code=32 iload=0.005 vref=2.7,101.602,deg,schematic
miller_loop_phase_margin,ff_hot_low cload=8.4e-09 code=32 iload=0.0001 vref=1.5,66.0855,deg,schematic
miller_loop_phase_margin,ff_hot_low cload=8.4e-09 code=32 iload=0.0001 vref=2.7,67.0194,deg,schematic
miller_loop_phase_margin,ff_hot_low cload=8.4e-09 code=32 iload=0.005 vref=1.5,58.876,deg,schematic
miller_loop_phase_margin,ff_hot_low cload=8.4e-09 code=32 iload=0.005 vref=2.7,87.2987,deg,schematic
miller_loop_phase_margin,ff_cold_high cload=8.4e-09 code=32 iload=0.0001 vref=1.5,73.1369,deg,schematic
miller_loop_phase_margin,ff_cold_high cload=8.4e-09 code=32 iload=0.0001 vref=2.7,73.6656,deg,schematic
miller_loop_phase_margin,ff_cold_high cload=8.4e-09 code=32 iload=0.005 vref=1.5,55.5161,deg,schematic
miller_loop_phase_margin,ff_cold_high cload=8.4e-09 code=32 iload=0.005 vref=2.7,55.9451,deg,schematic
miller_loop_phase_margin,sf cload=8.4e-09 code=32 iload=0.0001 vref=1.5,73.9098,deg,schematic
miller_loop_phase_margin,sf cload=8.4e-09 code=32 iload=0.0001 vref=2.7,74.5784,deg,schematic
miller_loop_phase_margin,sf cload=8.4e-09 code=32 iload=0.005 vref=1.5,58.4924,deg,schematic
miller_loop_phase_margin,sf cload=8.4e-09 code=32 iload=0.005 vref=2.7,60.7443,deg,schematic
miller_loop_phase_margin,fs cload=8.4e-09 code=32 iload=0.0001 vref=1.5,74.1648,deg,schematic
miller_loop_phase_margin,fs cload=8.4e-09 code=32 iload=0.0001 vref=2.7,74.8542,deg,schematic
miller_loop_phase_margin,fs cload=8.4e-09 code=32 iload=0.005 vref=1.5,58.5894,deg,schematic
miller_loop_phase_margin,fs cload=8.4e-09 code=32 iload=0.005 vref=2.7,61.0987,deg,schematic
miller_loop_phase_margin,ff_wcs cload=8.4e-09 code=32 iload=0.0001 vref=1.5,78.3158,deg,schematic
miller_loop_phase_margin,ff_wcs cload=8.4e-09 code=32 iload=0.0001 vref=2.7,78.6536,deg,schematic
miller_loop_phase_margin,ff_wcs cload=8.4e-09 code=32 iload=0.005 vref=1.5,58.6506,deg,schematic
miller_loop_phase_margin,ff_wcs cload=8.4e-09 code=32 iload=0.005 vref=2.7,60.7838,deg,schematic
miller_loop_phase_margin,ss_bcs cload=8.4e-09 code=32 iload=0.0001 vref=1.5,68.6862,deg,schematic
miller_loop_phase_margin,ss_bcs cload=8.4e-09 code=32 iload=0.0001 vref=2.7,69.5823,deg,schematic
miller_loop_phase_margin,ss_bcs cload=8.4e-09 code=32 iload=0.005 vref=1.5,58.3992,deg,schematic
miller_loop_phase_margin,ss_bcs cload=8.4e-09 code=32 iload=0.005 vref=2.7,61.037,deg,schematic
dark_phase_margin,ss_hot cload=2e-11 code=32 iload=0 vref=1.5,110.565,deg,schematic
dark_phase_margin,ss_hot cload=2e-11 code=32 iload=0 vref=2.7,110.855,deg,schematic
dark_phase_margin,ff_hot_low cload=2e-11 code=32 iload=0 vref=1.5,114.735,deg,schematic
dark_phase_margin,ff_hot_low cload=2e-11 code=32 iload=0 vref=2.7,115.16,deg,schematic
dark_phase_margin,ff_cold_high cload=2e-11 code=32 iload=0 vref=1.5,111.716,deg,schematic
dark_phase_margin,ff_cold_high cload=2e-11 code=32 iload=0 vref=2.7,112.34,deg,schematic
dark_phase_margin,sf cload=2e-11 code=32 iload=0 vref=1.5,111.073,deg,schematic
dark_phase_margin,sf cload=2e-11 code=32 iload=0 vref=2.7,111.621,deg,schematic
dark_phase_margin,fs cload=2e-11 code=32 iload=0 vref=1.5,111.738,deg,schematic
dark_phase_margin,fs cload=2e-11 code=32 iload=0 vref=2.7,112.313,deg,schematic
dark_phase_margin,ff_wcs cload=2e-11 code=32 iload=0 vref=1.5,110.385,deg,schematic
dark_phase_margin,ff_wcs cload=2e-11 code=32 iload=0 vref=2.7,110.91,deg,schematic
dark_phase_margin,ss_bcs cload=2e-11 code=32 iload=0 vref=1.5,112.756,deg,schematic
dark_phase_margin,ss_bcs cload=2e-11 code=32 iload=0 vref=2.7,113.348,deg,schematic
dark_miller_loop_phase_margin,ss_hot cload=2e-11 code=32 iload=0 vref=1.5,63.5363,deg,schematic
dark_miller_loop_phase_margin,ss_hot cload=2e-11 code=32 iload=0 vref=2.7,64.1051,deg,schematic
dark_miller_loop_phase_margin,ff_hot_low cload=2e-11 code=32 iload=0 vref=1.5,57.4393,deg,schematic
dark_miller_loop_phase_margin,ff_hot_low cload=2e-11 code=32 iload=0 vref=2.7,57.9487,deg,schematic
dark_miller_loop_phase_margin,ff_cold_high cload=2e-11 code=32 iload=0 vref=1.5,51.5441,deg,schematic
dark_miller_loop_phase_margin,ff_cold_high cload=2e-11 code=32 iload=0 vref=2.7,51.6119,deg,schematic
dark_miller_loop_phase_margin,sf cload=2e-11 code=32 iload=0 vref=1.5,59.2234,deg,schematic
dark_miller_loop_phase_margin,sf cload=2e-11 code=32 iload=0 vref=2.7,59.3063,deg,schematic
dark_miller_loop_phase_margin,fs cload=2e-11 code=32 iload=0 vref=1.5,57.6497,deg,schematic
dark_miller_loop_phase_margin,fs cload=2e-11 code=32 iload=0 vref=2.7,57.7522,deg,schematic
dark_miller_loop_phase_margin,ff_wcs cload=2e-11 code=32 iload=0 vref=1.5,60.6239,deg,schematic
dark_miller_loop_phase_margin,ff_wcs cload=2e-11 code=32 iload=0 vref=2.7,60.7142,deg,schematic
dark_miller_loop_phase_margin,ss_bcs cload=2e-11 code=32 iload=0 vref=1.5,56.0328,deg,schematic
dark_miller_loop_phase_margin,ss_bcs cload=2e-11 code=32 iload=0 vref=2.7,56.1305,deg,schematic
undershoot,ss_hot vref=1.5,296.715,mV,schematic
undershoot,ss_hot vref=2.7,295.94,mV,schematic
undershoot,ff_hot_low vref=1.5,254.889,mV,schematic
undershoot,ff_hot_low vref=2.7,253.943,mV,schematic
undershoot,ff_cold_high vref=1.5,200.385,mV,schematic
undershoot,ff_cold_high vref=2.7,195.538,mV,schematic
undershoot,sf vref=1.5,242.47,mV,schematic
undershoot,sf vref=2.7,238.103,mV,schematic
undershoot,fs vref=1.5,240.762,mV,schematic
undershoot,fs vref=2.7,236.339,mV,schematic
undershoot,ff_wcs vref=1.5,249.107,mV,schematic
undershoot,ff_wcs vref=2.7,244.148,mV,schematic
undershoot,ss_bcs vref=1.5,233.727,mV,schematic
undershoot,ss_bcs vref=2.7,229.791,mV,schematic
settling,ss_hot vref=1.5,18.6242,us,schematic
settling,ss_hot vref=2.7,21.7411,us,schematic
settling,ff_hot_low vref=1.5,12.195,us,schematic
settling,ff_hot_low vref=2.7,13.6166,us,schematic
settling,ff_cold_high vref=1.5,10.966,us,schematic
settling,ff_cold_high vref=2.7,10.7914,us,schematic
settling,sf vref=1.5,14.5752,us,schematic
settling,sf vref=2.7,14.5187,us,schematic
settling,fs vref=1.5,14.3886,us,schematic
settling,fs vref=2.7,14.348,us,schematic
settling,ff_wcs vref=1.5,17.453,us,schematic
settling,ff_wcs vref=2.7,17.381,us,schematic
settling,ss_bcs vref=1.5,11.7564,us,schematic
settling,ss_bcs vref=2.7,11.7317,us,schematic
return_overshoot,ss_hot vref=1.5,570.345,mV,schematic
return_overshoot,ss_hot vref=2.7,282.081,mV,schematic
return_overshoot,ff_hot_low vref=1.5,189.703,mV,schematic
return_overshoot,ff_hot_low vref=2.7,207.32,mV,schematic
return_overshoot,ff_cold_high vref=1.5,99.781,mV,schematic
return_overshoot,ff_cold_high vref=2.7,98.649,mV,schematic
return_overshoot,sf vref=1.5,136.61,mV,schematic
return_overshoot,sf vref=2.7,137.436,mV,schematic
return_overshoot,fs vref=1.5,130.804,mV,schematic
return_overshoot,fs vref=2.7,131.678,mV,schematic
return_overshoot,ff_wcs vref=1.5,133.831,mV,schematic
return_overshoot,ff_wcs vref=2.7,134.356,mV,schematic
return_overshoot,ss_bcs vref=1.5,132.278,mV,schematic
return_overshoot,ss_bcs vref=2.7,133.501,mV,schematic
return_settling,ss_hot vref=1.5,26.4102,us,schematic
return_settling,ss_hot vref=2.7,22.0864,us,schematic
return_settling,ff_hot_low vref=1.5,11.8404,us,schematic
return_settling,ff_hot_low vref=2.7,12.1634,us,schematic
return_settling,ff_cold_high vref=1.5,12.1311,us,schematic
return_settling,ff_cold_high vref=2.7,12.0713,us,schematic
return_settling,sf vref=1.5,14.3938,us,schematic
return_settling,sf vref=2.7,14.3055,us,schematic
return_settling,fs vref=1.5,14.254,us,schematic
return_settling,fs vref=2.7,14.1767,us,schematic
return_settling,ff_wcs vref=1.5,17.4902,us,schematic
return_settling,ff_wcs vref=2.7,17.4004,us,schematic
return_settling,ss_bcs vref=1.5,11.5229,us,schematic
return_settling,ss_bcs vref=2.7,11.4303,us,schematic
load_regulation,ss_hot vref=2.7,1.507,mV,schematic
load_regulation,ff_hot_low vref=2.7,0.13,mV,schematic
load_regulation,ff_cold_high vref=2.7,0.057,mV,schematic
load_regulation,sf vref=2.7,0.361,mV,schematic
load_regulation,fs vref=2.7,0.331,mV,schematic
load_regulation,ff_wcs vref=2.7,1.098,mV,schematic
load_regulation,ss_bcs vref=2.7,0.061,mV,schematic
startup_time,ss_hot ramp=1e-06 vref=1.5,42.8989,us,schematic
startup_time,ss_hot ramp=1e-06 vref=2.7,42.9745,us,schematic
startup_time,ss_hot ramp=0.0001 vref=1.5,43.5629,us,schematic
startup_time,ss_hot ramp=0.0001 vref=2.7,43.6599,us,schematic
startup_time,ff_hot_low ramp=1e-06 vref=1.5,32.1354,us,schematic
startup_time,ff_hot_low ramp=1e-06 vref=2.7,31.9945,us,schematic
startup_time,ff_hot_low ramp=0.0001 vref=1.5,32.6333,us,schematic
startup_time,ff_hot_low ramp=0.0001 vref=2.7,32.5652,us,schematic
startup_time,ff_cold_high ramp=1e-06 vref=1.5,35.1715,us,schematic
startup_time,ff_cold_high ramp=1e-06 vref=2.7,34.6846,us,schematic
startup_time,ff_cold_high ramp=0.0001 vref=1.5,35.9972,us,schematic
startup_time,ff_cold_high ramp=0.0001 vref=2.7,35.825,us,schematic
startup_time,sf ramp=1e-06 vref=1.5,38.9876,us,schematic
startup_time,sf ramp=1e-06 vref=2.7,38.7828,us,schematic
startup_time,sf ramp=0.0001 vref=1.5,39.7737,us,schematic
startup_time,sf ramp=0.0001 vref=2.7,39.8235,us,schematic
startup_time,fs ramp=1e-06 vref=1.5,38.4929,us,schematic
startup_time,fs ramp=1e-06 vref=2.7,38.3216,us,schematic
startup_time,fs ramp=0.0001 vref=1.5,39.2377,us,schematic
startup_time,fs ramp=0.0001 vref=2.7,39.3308,us,schematic
startup_time,ff_wcs ramp=1e-06 vref=1.5,44.7414,us,schematic
startup_time,ff_wcs ramp=1e-06 vref=2.7,44.5351,us,schematic
startup_time,ff_wcs ramp=0.0001 vref=1.5,45.5731,us,schematic
startup_time,ff_wcs ramp=0.0001 vref=2.7,45.5383,us,schematic
startup_time,ss_bcs ramp=1e-06 vref=1.5,33.2449,us,schematic
startup_time,ss_bcs ramp=1e-06 vref=2.7,33.0535,us,schematic
startup_time,ss_bcs ramp=0.0001 vref=1.5,33.9077,us,schematic
startup_time,ss_bcs ramp=0.0001 vref=2.7,33.8902,us,schematic
startup_excursion,ss_hot ramp=1e-06 vref=1.5,213.819,mV,schematic
startup_excursion,ss_hot ramp=1e-06 vref=2.7,223.093,mV,schematic
startup_excursion,ss_hot ramp=0.0001 vref=1.5,242.309,mV,schematic
startup_excursion,ss_hot ramp=0.0001 vref=2.7,239.6,mV,schematic
startup_excursion,ff_hot_low ramp=1e-06 vref=1.5,242.736,mV,schematic
startup_excursion,ff_hot_low ramp=1e-06 vref=2.7,241.853,mV,schematic
startup_excursion,ff_hot_low ramp=0.0001 vref=1.5,274.082,mV,schematic
startup_excursion,ff_hot_low ramp=0.0001 vref=2.7,254.192,mV,schematic
startup_excursion,ff_cold_high ramp=1e-06 vref=1.5,104.086,mV,schematic
startup_excursion,ff_cold_high ramp=1e-06 vref=2.7,124.492,mV,schematic
startup_excursion,ff_cold_high ramp=0.0001 vref=1.5,142.78,mV,schematic
startup_excursion,ff_cold_high ramp=0.0001 vref=2.7,179.57,mV,schematic
startup_excursion,sf ramp=1e-06 vref=1.5,152.982,mV,schematic
startup_excursion,sf ramp=1e-06 vref=2.7,177.955,mV,schematic
startup_excursion,sf ramp=0.0001 vref=1.5,201.283,mV,schematic
startup_excursion,sf ramp=0.0001 vref=2.7,232.35,mV,schematic
startup_excursion,fs ramp=1e-06 vref=1.5,150.839,mV,schematic
startup_excursion,fs ramp=1e-06 vref=2.7,175.94,mV,schematic
startup_excursion,fs ramp=0.0001 vref=1.5,194.857,mV,schematic
startup_excursion,fs ramp=0.0001 vref=2.7,225.336,mV,schematic
startup_excursion,ff_wcs ramp=1e-06 vref=1.5,113.731,mV,schematic
startup_excursion,ff_wcs ramp=1e-06 vref=2.7,136.258,mV,schematic
startup_excursion,ff_wcs ramp=0.0001 vref=1.5,154.321,mV,schematic
startup_excursion,ff_wcs ramp=0.0001 vref=2.7,188.093,mV,schematic
startup_excursion,ss_bcs ramp=1e-06 vref=1.5,208.416,mV,schematic
startup_excursion,ss_bcs ramp=1e-06 vref=2.7,232.241,mV,schematic
startup_excursion,ss_bcs ramp=0.0001 vref=1.5,236.732,mV,schematic
startup_excursion,ss_bcs ramp=0.0001 vref=2.7,267.685,mV,schematic
```

## Start-up with a 1 ms VDD ramp at typical

`signoff sim signoff/arkdamp.toml startup --corner tt --at ramp=1e-3 -j 2 --out build/signoff/crossings-ramp` printed:

```
startup tt ramp=0.001 vref=1.5: t_pass=0.00045955, excursion=1.519, highest=0.15007, excursion_mv=1519, overshoot_mv=150.07, rail_peak=1.6501, rail_peak_at=0.0010774, rail_peak_v=1.6501, rail_peak_us=1072.4, settled=0.0010947, settle_us=89.744, bias_settle_us=39.744, drive_kick=0.029625, rail_end=-0.00015644, drive_kick_mv=29.625, end_error_mv=-0.15644
startup tt ramp=0.001 vref=2.7: t_pass=0.00082325, excursion=2.742, highest=0.1787, excursion_mv=2742, overshoot_mv=178.7, rail_peak=2.8787, rail_peak_at=0.0010783, rail_peak_v=2.8787, rail_peak_us=1073.3, settled=0.0010946, settle_us=89.582, bias_settle_us=39.582, drive_kick=0.029752, rail_end=-0.00015107, drive_kick_mv=29.752, end_error_mv=-0.15107
row startup_time, met on the schematic: 39.744 us (at most 60) at tt ramp=0.001 vref=1.5; 2 values from 39.582 to 39.744
row startup_excursion, met on the schematic: 178.7 mV (at most 300) at tt ramp=0.001 vref=2.7; 2 values from 150.07 to 178.7
```
