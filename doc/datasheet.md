# Arkdamp datasheet

Arkdamp is a unity-gain class-AB push-pull buffer for the shared anode rail of a 32-row multiplexed microLED matrix. It is built on IHP SG13G2 from the kit's 3.3 V thick-oxide (sg13_hv) devices and resistors. You give it a reference of 1.5 to 2.7 V on VREF and a 10 uA bias current on IBIAS, and it holds the rail at VREF while it sources 0.1 to 5 mA into a load that moves from 20 pF (a dark row) to 8.4 nF (48 lit LEDs).

A fixed Miller capacitor sized for 8.4 nF makes a buffer slow at 20 pF, and one sized for 20 pF rings at 8.4 nF. Ringing leaves charge on the LEDs, which shows as ghosting. Arkdamp uses dynamic Miller compensation instead. Your row controller presents a 32-bit thermometer word SCAN with each row, which sets the resistance Req = Ra + R0 SCAN0 + ... + R31 SCAN31 inside a current-mode Miller network, and the effective Miller capacitance grows with Req and so with the lit LED count.

```
              +-------------+   N1   +--------------+  GP,GN  +--------------+
 VREF, FB --->| input_stage |------->| second_stage |-------->| output_stage |---+--> OUT
              +-------------+        +--------------+         +--------------+   |
                  ^ FR (Miller current)                          Cm2 (GP-OUT)    |
                  |                                                              |
              +----------------+   X    +----------+   Y    +------------+       |
              | current_buffer |<-------| req_bank |<-------| miller_cap |<------+
              +----------------+        +----------+        +------------+
                                          ^ SCAN0..SCAN31
              bias_tree: IBIAS mirror, cascode gates, class-AB and common-gate biases
```

The input stage is a folded cascode with an NMOS pair. The second stage, a positive-gm stage, drives GP, the gate of the output PMOS, and a floating class-AB pair joins GP to GN, the gate of the output NMOS. The Miller current from Cc runs through Req into the common-gate buffer at X, a sensing pair reads the voltage across Req, and a 1:K sink returns the sum into the input stage at FR.

## Pins

The top cell's SPICE port order is `VDD VSS VREF FB OUT IBIAS SCAN0 ... SCAN31`.

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | 3.3 V thick-oxide supply, plus and minus 10% |
| VSS | ground | 0 V | substrate |
| VREF | input | 1.5 to 2.7 V | gate of the input pair, no DC current |
| FB | input | equals OUT | inverting input, tie it to OUT at the load (Kelvin sense) |
| OUT | output | 1.5 to 2.7 V | sources 0 to 5 mA into the anode rail |
| IBIAS | input | 10 uA | 10 uA pushed into IBIAS from VSS, with 10 MOhm in parallel from IBIAS to VSS, taken by a diode-connected NMOS to VSS; every bias current of the buffer follows the current that reaches the pin |
| SCAN0 to SCAN31 | input | 0 or VDD | thermometer word; code k has SCAN0 to SCAN(k-1) high, and SCANi high puts Ri into Req |

Each SCAN bit drives the gates of its switch and switch dummies through inverters in the Req bank. A weak pull-up on every bit makes an undriven word read code 32, which is stable at every load. A bubble in the word gives a Req between two neighbouring codes.

## Logic

Arkdamp has no logic. SCAN only drives switch gates through inverters, and nothing is clocked or stored, so there is no logic testbench, no OpenROAD flow and no logic fault.

## Start-up

Apply VREF before or with VDD, and IBIAS once VDD has reached its level (the start-up bench applies it 50 us after the VDD ramp has ended). A power-on hold then keeps the rail at VSS, and so the LEDs dark, for about 20 us. The rail is then within 10 mV of VREF at most 60 us after IBIAS arrives, with VDD ramps of 1 us and 100 us and SCAN left open, and it rises at most 300 mV above VREF on the way (worst over tt, ss_cold and ff_hot, both ramps and both VREF values: 41.7 us and 276.9 mV, rows `startup_time` and `startup_excursion` of the results). The hold is timed from IBIAS, not from VDD, so with IBIAS present during a slow VDD ramp (100 us) it lets go before VDD is up, and the rail rises with VDD far above VREF and can settle later than this bound. You can drive SCAN whenever your row controller is ready, because an undriven word reads code 32.

## Driving the LED matrix

The code for a row with N lit LEDs is code = round(32 sqrt(N/48)), from `benches/lib/code_map.spice`. The code must never be below the map of the load that is on the rail, so it falls only after a row's load has left the rail and rises before the next row lights. Sequence every row change as below, with times counted from the moment the lit row's channel sinks stop.

| Time | Event |
|---|---|
| 0 | the channel sinks of the lit row stop (100 ns edges) |
| 0.5 us | the row switch opens; with held dark rows, the line's hold device closes 50 ns later |
| 1.0 us | the code falls to 0, because no lit load is left on the rail |
| 1.5 us | the next row's switch closes (its hold device opened 50 ns before) |
| 3.0 us | the code rises to the next row's code |
| 5.0 us | the next row's sinks start (LED turn-on); this is the least blanking time |

Change VREF only in a slot with every row switch open, at code 0, and light the next row after the rail has followed. With dark rows held, a rail that rises under a selected row charges every column's dark LEDs through that row's LEDs, which lights them and puts several nF on the rail at code 0.

The benches assume the system parts below. Your parts must match them or be better.

| Part | Value in the benches |
|---|---|
| row switch | sg13_hv_pmos 800/0.4, 39 mV drop at 5 mA (ss, -40 C, rail 2.7 V, gate at 0 V) |
| row line | 5 pF each |
| channel sink | 104.2 uA, 100 ns edges, about 0.1 V compliance, 2 pF with its column wire |
| dark rows | either held at VSS by an hv NMOS, or floating |
| SCAN drive | 0 to VDD through 1 kOhm with 20 ns edges |

## Operating conditions

| Quantity | Range |
|---|---|
| supply VDD | 3.0 to 3.6 V |
| temperature | -40 to 105 C |
| reference VREF | 1.5 to 2.7 V, through 1 kOhm in the benches |
| bias IBIAS | 10 uA pushed into IBIAS from VSS, with 10 MOhm in parallel from IBIAS to VSS (as in the benches); every bias current of the buffer follows the current that reaches the pin |
| load capacitance | 20 pF to 8.4 nF (up to 48 LEDs of 8 to 174 pF each) |
| load current | 0.1 to 5 mA |

The corners of sign-off are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, worst-case passives) and ff_hot (3.6 V, 105 C, best-case passives). The crossings of these ranges that sign-off does not run are kept in the corner crossings record, `runs/crossings.md`.

## Results

The table repeats the README's results. Every figure comes from one run, the clean-clone CI run of commit a239dc5 on 2026-12-24, and is the worst of its row over tt, ss_cold and ff_hot. In that run the input stage, the Req bank and Cc were simulated from their extraction and the other four cells from their schematics (signoff's own table calls this mixed netlist "schematic"). The rows `model_phase_margin` and `model_grid_phase_margin` come from the model, fitted to block simulations at each corner; every other figure comes from the transistors.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| `phase_margin` | at least 45 deg | 66.325 deg | ff_hot cload=8.4e-09 iload=0.0001 vref=1.5 | met |
| `miller_loop_phase_margin` | at least 45 deg | 54.888 deg | ss_cold cload=4.2e-09 iload=0.005 vref=1.5 | met |
| `phase_margin_60` | at least 60 deg | 77.495 deg | tt cload=8.4e-09 iload=0.0001 vref=1.5 | met (stretch) |
| `ugb_ratio` | at least 4 | 5.6824 | ff_hot vref=1.5 | met |
| `offset` | at least -10, at most 10 mV | 7.9868 mV | tt vref=1.5, 3sigma of 30 samples | met |
| `load_regulation` | at most 5 mV | 0.668 mV | ss_cold vref=1.5 | met |
| `undershoot` | at most 300 mV | 248.53 mV | ff_hot vref=1.5 | met |
| `settling` | at most 20 us | 15.19 us | ss_cold vref=2.7 | met |
| `quiescent_current` | at most 350 uA | 321.4 uA (I(VDD) plus the 10 uA of IBIAS, at code 0 and VREF 1.5 V) | tt | met |
| `scan` | at most 10 mV | 3.8953 mV | ss_cold | met |
| `frame` | at most 10 mV | 1.4013 mV | tt | met |
| `model_phase_margin` | at most 6 deg | 3.329 deg | ss_cold | met |
| `noise` | at most 100 uV | 117.48 uV | ff_hot vref=1.5 | missed (stretch) |
| `offset_systematic` | at least -10, at most 10 mV | -0.20825 mV | ff_hot vref=1.5 | met |
| `dark_phase_margin` | at least 45 deg | 107.81 deg | ss_cold cload=2e-11 code=32 iload=0 vref=1.5 | met |
| `dark_miller_loop_phase_margin` | at least 45 deg | 63.705 deg | ff_hot cload=2e-11 code=32 iload=0 vref=1.5 | met |
| `code_change_excursion` | at most 300 mV | 39.134 mV | ff_hot | met |
| `turn_on_error` | at most 10 mV | 78.791 mV | tt | missed |
| `undriven_scan` | at most 10 mV | 3.804 mV | ss_cold undriven=1 | met |
| `startup_time` | at most 60 us | 41.693 us | ss_cold ramp=0.0001 vref=1.5 | met |
| `startup_excursion` | at most 300 mV | 276.94 mV | ff_hot ramp=0.0001 vref=2.7 | met |
| `frame_code_rule` | at most 0 | 0 | tt | met |
| `device_voltage` | at most 3.6 V | 3.6252 V | ff_hot held=1 | missed |
| `model_grid_phase_margin` | at least 45 deg | 55 deg | ff_hot | met |

Two binding rows are missed. The rail is 57 to 79 mV off VREF when a row's LEDs turn on (`turn_on_error`), because a large rail event winds up the N1 damper gate, which then takes 2 to 3 us to return to its bias (design notes, "Rail not back at LED turn-on"). A full code change kicks a switch gate of the Req bank about 25 mV above VDD, which at ff_hot is the 3.6 V bound itself (`device_voltage`, 3.625 V, recorded as out of reach after three driver variants). The output noise at ff_hot is above the stretch row. These rows stand in `signoff/pending` with the other open items, and the design notes give their causes.

## Curves

The curves below come from `make plots`, which runs `signoff sim signoff/arkdamp.toml pm step scan --corner tt -j 2 --out build/plots` and draws the PNGs with `doc/plots.py`. The run uses the same mixed netlist as the results table: the input stage, the Req bank and Cc from their extraction, the other cells from their schematics. Each picture names this run in its footer, with the commit it was plotted at. The figures of that run, from its `build/plots/spec/table.md`, are:

| Row | Limit | Value at tt | Where | Status |
|---|---|---|---|---|
| `phase_margin` | at least 45 deg | 74.564 deg (74.564 to 106.36 over 12 points) | cload=8.4e-09 iload=0.0001 vref=1.5 | met |
| `dark_phase_margin` | at least 45 deg | 111.38 deg | cload=2e-11 code=32 iload=0 vref=1.5 | met |
| `undershoot` | at most 300 mV | 241.75 mV | vref=1.5 | met |
| `settling` | at most 20 us | 14.486 us | vref=1.5 | met |
| `scan` | at most 10 mV | 3.8697 mV | | met |
| `code_change_excursion` | at most 300 mV | 27.71 mV | | met |
| `turn_on_error` | at most 10 mV | 67.331 mV | | missed |
| `undriven_scan` | at most 10 mV | 3.8231 mV | undriven=1 | met |

### Outer loop gain

![Outer loop gain at the six load points, tt, VREF 1.5 V (make plots, signoff sim pm at tt, extracted core)](loop_gain.png)

The outer loop is broken at FB by a voltage injection (benches/pm.sp), with the code that matches each load. Solid lines are at 0.1 mA and dashed lines at 5 mA. At 20 pF and code 0 the loop crosses near 0.5 MHz. At 4.2 nF and 8.4 nF the larger Req holds the crossing near 70 to 90 kHz, and above the Req zero the gain flattens for a while, where the Miller branch acts as the conductance K gm_s. The lowest margin at typical is at 8.4 nF and 0.1 mA.

### Load step

![Load step of 0.1 to 5 mA and back at 8.4 nF and code 32, tt (make plots, signoff sim step at tt, extracted core)](load_step.png)

The load steps from 0.1 to 5 mA with 100 ns edges at 100 us and back at 140 us (benches/step.sp). The lower panel is the Miller current into FR. It rises well above its standing current of about 10 uA while the rail falls, which keeps the dynamic Miller capacitance in place during the undershoot, and it falls only by its standing current when the load is released.

### Row change

![Rail over six scanned rows and one row change, tt, VREF 1.5 V (make plots, signoff sim scan at tt, extracted core)](row_change.png)

The six-row bench (benches/scan.sp) powers up the buffer into a panel of 32 rows and 48 columns and scans rows of 0, 12, 48, 24, 6 and 0 LEDs with the sequence of the matrix table, once with dark rows held and once with them floating. The upper panel is the whole run. The lower one follows the change from the row of 12 LEDs to the full row. The rail rises as the sinks stop, dips by about 0.5 V when the next row's line is switched onto it at 1.5 us, and is back near VREF when the code rises at 3.0 us. At the LED turn-ons of this run the rail is still up to 27 mV (held) and 67 mV (floating) off, which is the missed `turn_on_error` row. The turn-on itself dips the rail by up to 145 mV (held) and 403 mV (floating), and the rail is back within 10 mV at every lit row's end. Note also the power-up in the upper panel: with dark rows floating the rail rings at about 1.7 MHz and up to 150 mV for about 5 us after the power-on hold lets go, which stays within the start-up excursion limit of 300 mV.

### Model phase margin over code and LED count

![Model phase margin over code and LED count at tt, outer and Miller loop at both VREF values (make model-sweep)](model_pm_map.png)

The node model is fitted at each corner from simulations of the blocks alone: the bias tree, the input stage, the second and output stages at 0.1, 1 and 5 mA, and the Miller network at codes 0 and 32. Two benches of `signoff/arkdamp.toml` use it. The `model` bench also simulates the whole buffer's outer loop and Miller loop at the twelve load points and prints the largest difference between model and transistors (row `model_phase_margin`, at most 6 deg). The `model_grid` bench evaluates the model over the allowed part of the grid of 33 codes against 0 to 48 LEDs (row `model_grid_phase_margin`, at least 45 deg).

| Corner | Outer loop, largest difference | Miller loop, largest difference | Worst allowed margin of the model |
|---|---|---|---|
| tt | 1.76 deg | 2.55 deg | 55.25 deg |
| ss_cold | 1.28 deg | 3.33 deg | 55.35 deg |
| ff_hot | 2.19 deg | 3.16 deg | 55.0 deg |

The differences and margins in the table come from the clean-clone CI run of a239dc5. The map and `runs/model-sweep.csv` come from `make model-sweep`, which runs the `model_grid` bench at each corner and evaluates the model at every code and LED count, the forbidden part included. The model's block runs hold VBP and IBIAS with ideal sources, which the buffer does not, so read the Miller-loop map with the table's differences in mind. On the transistors the Miller loop at code 32 with two LEDs lit (0.21 mA, VREF 1.5 V) has 52.0 deg at ff_hot (design notes, "Model Miller loop off the transistors at code 32").

## Changes from the 0.15 um BCD design

Arkdamp follows the supply buffer of Chung et al., "A Dynamic Compensated and 95% High-Efficiency Supply Buffer in RGB Virtual Pixel MicroLED Display for Reducing Ghosting by 73% and Achieving Four Times Screen Resolution", IEEE Transactions on Power Electronics, vol. 36, 2021. Its dynamic Miller compensation is that of Section III (equations (3) to (5)), and its load range is that of Sections I and V (0 to 48 LEDs a row, up to 8352 pF). The article's test chip was made in a 0.15 um CMOS BCD process (Section IV and Table I). Arkdamp moves the design to the 3.3 V devices of SG13G2, and the points below changed on the way.

### Headroom at 3.3 V

The article's channel outputs span 0.05 to 4.95 V (Table I). Here the rail reaches 2.7 V while VDD may be as low as 3.0 V, which leaves 0.3 V across the output PMOS at 5 mA. The input pair is NMOS, because a PMOS pair and its tail cannot sit above a 2.7 V input within 3.0 V. At 2.7 V out and 3.0 V supply the output PMOS is in triode at 5 mA and its own gain falls below 1. With the first 250/0.45 device the load step at ss_cold and VREF 2.7 V settled in 22.2 us through a slow pole-zero pair near 20 kHz (design notes, "Slow settling tail at ss_cold with VREF 2.7 V"). The output PMOS became 500/0.45 and then 640/0.45 (xschem/output_stage.sch), its class-AB replica scales with it, Cm2 grew to 7.6 pF for the added gate capacitance, and the GP damper resistor RDP is 0.7 MOhm (design notes, "Slow settling tail at ss, 105 C and 3.0 V"). The step settles within 20 us at every corner (results table).

The thick-oxide devices are rated for a 3.3 V supply, so the sign-off holds every device to at most 3.6 V between any two terminals (`device_voltage`), which is missed at ff_hot as stated above.

### Resistor types

R0 to R31 are rppd, each 1 um wide and 12.5 um long (xschem/req_bank.sch). The high sheet resistance of rppd gives 3.3 kOhm in 12.5 squares, so 32 identical segments fit one row of the drawn Req bank, each above its bit slice, and the 1 um width keeps the spread of the width small. rppd is also nearly flat over temperature, so Req at the high codes, where the load is largest, moves by about 2% from -40 to 105 C. A hand run of one segment alone in ngspice with the kit's resistor corners gave the values below.

| Device | Corner | -40 C | 27 C | 105 C |
|---|---|---|---|---|
| R0 (rppd 1/12.5) | typical | 3255 Ohm | 3281 Ohm | 3327 Ohm |
| R0 | wcs | 3573 Ohm | 3603 Ohm | 3653 Ohm |
| R0 | bcs | 2937 Ohm | 2960 Ohm | 3000 Ohm |
| Ra (rsil 0.5/71.55) | typical | 779 Ohm | 981 Ohm | 1220 Ohm |
| Ra | wcs | 886 Ohm | 1116 Ohm | 1388 Ohm |
| Ra | bcs | 672 Ohm | 846 Ohm | 1053 Ohm |

Ra is rsil, 0.5 um wide and 71.55 um long, 1.0 kOhm by the kit's formula (xschem/req_bank.sch). The specification asks for rppd and rsil, and neither the schematic nor the design notes record a further reason for placing rsil at Ra. Its large temperature coefficient matters only at the lowest codes. At code 0, Req is Ra plus 32 closed switches of 40 to 47 Ohm each (xschem/req_bank.sch), between 2.2 and 2.5 kOhm at 27 C, so Ra's swing over temperature moves Req(0) by about 10%, at the load points where the margin is widest (about 98 deg at 20 pF at typical in the curves' run). At code 32, Req is near 106 kOhm and Ra moves it by less than 0.5%. Ra adds 23.5 uVrms of output noise at code 0 (design notes, "Output noise above the stretch row").

The article places a MOS switch across each of R0 to R31 and neglects its on-resistance (Section III). Here the switch is an NMOS of 40 um in four fingers with 40 to 47 Ohm over the corners. The 32 closed switches make more than half of Req at code 0, so the design counts them in Req(0). Dummies of about half the switch's width (19.2 um on each side) driven by a minimum inverter from the inverted bit take back the switch channel charge at a code change, within about a nanosecond of the switch's own edge (design notes, "Slow gate drivers set the simulation time").

### Cc

Cc is a cap_cmim of 53 by 53 um, 4.2 pF (xschem/miller_cap.sch), from OUT to Y. The article's text gives no value for Cc. With K = 4, Cc (1 + K) is 21 pF at Req = 0, and equation (4) raises the dynamic Miller capacitance with Req from there.

### Current-buffer ratio K

K is 4 (xschem/current_buffer.sch): the Cc current passes a common-gate buffer at X biased at 2.5 uA, and a 1:4 sink of four 6/6 um units draws 10 uA into FR, with a replica sink that balances the other folding node. The article's text gives no value for K. K sets the conductance of the Miller branch above the Req zero, K gm_s, and the outer loop flattens at gm1/(K gm_s) there. K gm_s must therefore stay at least 4 gm1 to hold the unity-gain bandwidth ratio between code 0 and code 32. K and the currents around it were sized in three steps.

- K was set to 4 in answer to the design review (R3). With the Req zero on the code-32 crossing and the loop flat near 0 dB above it, the ratio of unity-gain bandwidths had fallen to 2.4 to 3.3 against 4.
- When the first netlist drew 449 uA against the 350 uA limit, the common-gate buffer was brought down to 2.5 uA at K = 4, and the 1:4 sink carries 10 uA into FR (design notes, "Quiescent current over budget").
- The sensing pair's tail went from 20 to 17 uA, so that K gm_s fell from 6.2 gm1 to about 5 gm1, to raise the Miller loop at the dark point at ff_hot from 43.4 to 55.8 deg (design notes, "Miller loop at the dark point at ff_hot"). This also lowers the offset and noise that the sensing pair adds to the input through K gm_s/gm1.

The offset of the sensing pair and its mirrors reaches the input multiplied by K gm_s/gm1, so those devices are large and long (900 um2 a side for the sensing pair, 24/6 um for the NX mirror, 6/6 um for the sink units).

### Other changes

In the article the scan line signal both turns the rows of LEDs on and sets the Miller compensation (Section III). In Arkdamp SCAN only sets Req, and the row switches and channel sinks belong to your system, so you must follow the row-change sequence above. The article's damping stage on the second-stage output (MDN and MDP behind RDN and RDP, Section III) is kept, with NMOS dampers on both output gates behind current limits, and an added damper on N1 (design notes).
