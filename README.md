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
| `input_stage` | xschem leaf | NMOS pair (four fingers a side), folding sources, PMOS cascodes, NMOS cascode mirror, N1 damping |
| `second_stage` | xschem leaf | positive-gm stage into GP, NMOS dampers on GP and GN |
| `output_stage` | xschem leaf | floating class-AB pair, output PMOS 250/0.45 and NMOS 48/0.45, Cm2 |
| `current_buffer` | xschem leaf | common-gate buffer (X), Req sensing pair, 1:K sinks into the input stage |
| `req_bank` | xschem leaf | Ra (rsil), R0 to R31 (rppd), NMOS switches with dummies, SCAN drivers and pull-ups |
| `miller_cap` | xschem leaf | Cc (cap_cmim) |
| `miller_network` | SPICE | current buffer, Req bank and Cc |
| `arkdamp` | SPICE | the whole buffer |

The top cell's ports are `VDD VSS VREF FB OUT IBIAS SCAN0 ... SCAN31`. FB is the inverting input, tied to OUT at the load. IBIAS takes 10 uA from the bench. SCANk high puts Rk into Req; code k has SCAN0 to SCAN(k-1) high, and an undriven word reads code 32.

The IP has no logic. SCAN is a thermometer word from the system's row controller, and each bit only buffers into a switch gate, so there is nothing to clock, store or synthesise.

## Results

RESULTS_TABLE

## Using it

You need ngspice, xschem, GNU make, Python 3 and the `signoff` command, with the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool: it runs the benches at the corners, holds each figure to the specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | netlists the leaf cells and runs every specification row of the whole buffer, printing the results table |
| `make check` | netlists, runs the Python tests, runs `signoff run -j 8` on each configuration in `signoff/` and prints `signoff/pending` |

`make check` is the test command that CI runs (`.ci/run`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, netlisted into `build/` |
| `spice/` | upper levels |
| `benches/` | ngspice benches; `benches/lib/` holds the bench supplies, the SCAN driver, the LED model, the code map and the measurement scripts |
| `model/` | node model of all three loops and the crossing search |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | Python tests and planted faults |
| `doc/` | design review and design notes |
