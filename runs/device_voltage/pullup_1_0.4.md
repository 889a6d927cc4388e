# Device voltage, attempt 2: minimum inverters with a 1/0.4 switch pull-up

Req bank gate drivers: minimum inverters (PMOS 0.3/0.4, NMOS 0.3/0.45) for SCANB and DGATE, and a 1/0.4 PMOS pull-up on each switch gate.

Run: the stress bench (benches/stress.sp) at ff_hot (3.6 V, 105 C) with every cell from its schematic, 2026-12-23, as the design notes record under "Device voltage at a row select".

Result: 3.69 V against 3.6 V. The worst device is a dummy, whose gate is kicked 87 mV above VDD by the faster switch edge at a full code change.
