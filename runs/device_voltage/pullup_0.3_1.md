# Device voltage, attempt 3: minimum inverters with a 0.3/1 switch pull-up

Req bank gate drivers: minimum inverters (PMOS 0.3/0.4, NMOS 0.3/0.45) for SCANB and DGATE, and a 0.3/1 PMOS pull-up on each switch gate.

Run: the stress bench (benches/stress.sp) at ff_hot (3.6 V, 105 C) with every cell from its schematic, 2026-12-23, as the design notes record under "Device voltage at a row select".

Result: 3.72 V against 3.6 V. The switch gate, held less firmly, rises above VDD at a full code change.

The drivers kept are minimum inverters on all three nodes (0.3/0.4 and 0.3/0.45), which give 3.63 V on the schematic and 3.625 V with the extracted core at ff_hot, with a switch gate 33 mV above VDD at the 32 to 0 code change.
