# Arkdamp

Arkdamp is a class-AB push-pull rail buffer with dynamic Miller compensation, built at transistor level on IHP SG13G2 with its 3.3 V thick-oxide (sg13_hv) devices. It copies a bench reference of 1.5 to 2.7 V onto the shared anode rail of a 32-row multiplexed microLED matrix, from a 3.0 to 3.6 V supply over -40 to 105 C, and sources 0.1 to 5 mA. The rail load swings from 20 pF (a dark row) to 8.4 nF (48 lit LEDs). A 32-bit thermometer word SCAN sets the resistance Req inside a current-mode Miller network, so the Miller capacitance grows with the lit LED count and the rail does not ring as rows scan. Ringing leaves charge on the LEDs, which shows as ghosting.

The technique follows Chung et al., "A Dynamic Compensated and 95% High-Efficiency Supply Buffer in RGB Virtual Pixel MicroLED Display for Reducing Ghosting by 73% and Achieving Four Times Screen Resolution", IEEE Transactions on Power Electronics, vol. 36, 2021, Sections II and III.

## Block diagram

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

| Cell | Kind | Contents |
|---|---|---|
| `bias_tree` | xschem leaf | IBIAS diode, PMOS reference, cascode gates, class-AB replicas, common-gate bias |
| `input_stage` | xschem leaf, drawn | NMOS pair (four fingers a side, common centroid), folding sources, PMOS cascodes, NMOS cascode mirror, N1 damping |
| `second_stage` | xschem leaf | positive-gm stage into GP, NMOS dampers on GP and GN behind current limits |
| `output_stage` | xschem leaf | floating class-AB pair, output PMOS 640/0.45 and NMOS 48/0.45, Cm2 of 7.6 pF |
| `current_buffer` | xschem leaf | common-gate buffer (X), Req sensing pair, 1:K sinks into the input stage |
| `req_bank` | xschem leaf, drawn | Ra (rsil), R0 to R31 (rppd), NMOS switches with dummies, SCAN drivers and pull-ups |
| `miller_cap` | xschem leaf, drawn | Cc (cap_cmim) |
| `miller_network` | SPICE | current buffer, Req bank and Cc |
| `arkdamp` | SPICE | the whole buffer |

## Pins

The top cell's SPICE port order is `VDD VSS VREF FB OUT IBIAS SCAN0 ... SCAN31`.

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | thick-oxide 3.3 V supply, plus and minus 10% |
| VSS | ground | 0 V | substrate |
| VREF | input | 1.5 to 2.7 V | gate of the input pair, no DC current |
| FB | input | equals OUT | inverting input, tied to OUT at the load (Kelvin sense) |
| OUT | output | 1.5 to 2.7 V | sources 0 to 5 mA into the anode rail |
| IBIAS | input | 10 uA | 10 uA pushed into IBIAS from VSS, with 10 MOhm in parallel from IBIAS to VSS, taken by a diode-connected NMOS to VSS; every bias current of the buffer follows the current that reaches the pin |
| SCAN0 to SCAN31 | input | 0 or VDD | thermometer word, code k has SCAN0 to SCAN(k-1) high, SCANk high puts Rk into Req |

SCAN only drives switch gates through inverters. A weak pull-up on every bit makes an undriven word read code 32, which is stable at every load.

## Logic and datasheet

Arkdamp has no logic. SCAN only drives switch gates through inverters, and nothing is clocked or stored, so there is no logic testbench, no OpenROAD flow and no logic fault.

The datasheet, [doc/datasheet.md](doc/datasheet.md), is the user guide for the buffer. It gives the pins, the SCAN timing, the results and the curves, and what changed from the original 0.15 um BCD design. `make plots` runs the benches behind its curves at typical and draws them.

## Start-up

Apply VREF before or with VDD, and IBIAS once VDD has reached its level (the start-up bench applies it 50 us after the VDD ramp has ended). A power-on hold then keeps the rail at VSS, and so the LEDs dark, for about 20 us. The rail is then within 10 mV of VREF at most 60 us after IBIAS arrives, with VDD ramps of 1 us and 100 us and SCAN left open, and it rises at most 300 mV above VREF on the way (worst over tt, ss_cold and ff_hot, both ramps and both VREF values: 41.7 us and 276.9 mV, rows `startup_time` and `startup_excursion` of the results). The hold is timed from IBIAS, not from VDD, so with IBIAS present during a slow VDD ramp (100 us) it lets go before VDD is up, and the rail rises with VDD far above VREF and can settle later than this bound. Drive SCAN whenever the row controller is ready, since an undriven word reads code 32.

## Driving the LED matrix

The rail feeds a matrix of 32 rows and 48 columns. Each row has an hv PMOS row switch from the rail to its row line, and each column a channel sink of 5 mA/48 on the LED cathodes. The code must never be below the map of the load that is on the rail (`benches/lib/code_map.spice`, code = round(32 sqrt(N/48)) for N lit LEDs), so it falls only after a row's load has left the rail and rises before the next row lights. A row change follows this sequence, with times counted from the moment the lit row's sinks stop.

| Time | Event |
|---|---|
| 0 | the channel sinks of the lit row stop (100 ns edges) |
| 0.5 us | the row switch opens; with held dark rows, the line's hold device closes 50 ns later |
| 1.0 us | the code falls to 0, because no lit load is left on the rail |
| 1.5 us | the next row's switch closes (its hold device opened 50 ns before) |
| 3.0 us | the code rises to the next row's code |
| 5.0 us | the next row's sinks start (LED turn-on); this is the least blanking time |

Change VREF only in a slot with every row switch open, at code 0, and light the next row after the rail has followed (the frame bench ramps VREF by 1.2 V in 10 us and lights the next row 13 us later). With dark rows held, a rail that rises under a selected row charges every column's dark LEDs through that row's LEDs, which lights them and loads the rail with several nF at code 0.

The benches assume the following system parts, which you must match or better:

| Part | Value in the benches |
|---|---|
| row switch | sg13_hv_pmos 800/0.4, 39 mV drop at 5 mA (ss, -40 C, rail 2.7 V, gate at 0 V) |
| row line | 5 pF each |
| channel sink | 104.2 uA, 100 ns edges, about 0.1 V compliance, 2 pF with its column wire |
| dark rows | either held at VSS by an hv NMOS, or floating (no discharge path) |
| SCAN drive | 0 to VDD through 1 kOhm with 20 ns edges |

With dark rows held, each lit LED's column keeps its 31 dark LEDs (8 pF each at zero bias), so a row's current decays into them over about a microsecond after its sinks stop. With dark rows floating, the dark lines follow the columns and a full row's current stops within nanoseconds, so the rail loses its whole load at once. The benches run both.

## The drawn core

The input stage, the Req bank and Cc are drawn by `layout/core.py` from the kit's PCells at written coordinates. The input pair is a common-centroid array with dummy fingers at both ends, and the tail and folding-source halves are interleaved the same way. R0 to R31 are identical rppd segments in one row with dummies at both ends, each with its switch, half-size dummies and drivers in a bit slice below it, and Ra is an rsil device at the end of the row. `signoff/core.toml` checks DRC, LVS and extraction of the three cells, and the whole-buffer rows run with them from their extraction.

![Drawn core: input stage (top left), Cc (top middle) and the Req bank (bottom)](doc/core_layout.png)

## Results

The figures below are the worst of each row over tt, ss_cold and ff_hot from the clean-clone CI run (`.ci/run`, which runs `make check`) of commit a239dc5 on 2026-12-24. In that run the input stage, the Req bank and Cc were simulated from their extraction and the other four cells from their schematics. signoff calls such a mixed netlist "schematic" in its own table. The two model rows come from the model benches: `model_phase_margin` compares the model, fitted to block simulations at that corner, with the transistors, and `model_grid_phase_margin` is the model's own worst margin over the allowed grid. The whole table, with every value, is in `build/signoff/arkdamp/spec/` after `make check`.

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

The rows still missed are listed in `signoff/pending` with their reasons, and the design notes give their causes. The crossings of the specification's ranges that CI does not run are recorded in `runs/crossings.md`.

## Using it

You need ngspice, xschem, KLayout, GNU make, Python 3 and the `signoff` command, with the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool: it runs the benches at the corners, holds each figure to the specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | netlists the leaf cells and runs every specification row of the whole buffer, printing the results table |
| `make layout` | draws the core (input stage, Req bank, Cc) into `build/gds/` |
| `make layout-png` | draws the core and writes its picture, `doc/core_layout.png` |
| `make check` | netlists, draws the core, runs the Python tests, runs `signoff run -j 8` on each configuration in `signoff/` and prints `signoff/pending` |
| `make crossings` | runs the short benches once at the crossings of the specification's ranges and writes `runs/crossings.md` |
| `make model-sweep` | runs the `model_grid` bench at the three corners and sweeps the fitted model over every code and LED count, the forbidden part included, into `runs/model-sweep.csv` and `doc/model_pm_map.png` |
| `make plots` | runs pm, step and scan at typical and draws the datasheet's plots into `doc/` |

`make check` is the test command that CI runs (`.ci/run`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, netlisted into `build/` |
| `spice/` | upper levels |
| `benches/` | ngspice benches; `benches/lib/` holds the bench supplies, the SCAN driver, the LED model, the code map and the measurement scripts |
| `model/` | node model of all three loops and the crossing search |
| `layout/` | the core's drawing script and its picture script |
| `signoff/` | sign-off configurations (`arkdamp.toml` for the whole buffer, `core.toml` for the drawn core, `crossings/` outside CI), the locked limits and the pending list |
| `runs/` | recorded results of the runs too long for CI |
| `tests/` | Python tests and planted faults |
| `doc/` | design review, design notes and the picture of the drawn core |
