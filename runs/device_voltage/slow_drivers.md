# Device voltage, attempt 1: slow single-device drivers

Req bank gate drivers: one inverter a node, PMOS 0.3/3 and NMOS 0.3/10, which gave 50 to 80 ns edges.

Run: the stress bench (benches/stress.sp) at ff_hot (3.6 V, 105 C) with every cell from its schematic, 2026-12-23, as the design notes record under "Device voltage at a row select".

Result: 3.82 V against 3.6 V. The worst device is a dummy driver PMOS, with DGATE 0.22 V below VSS when a row switch closes onto a held line and the rail falls by 1.36 V in 15 ns.
