* LED count to SCAN code

* The .param parser has no round(), and nint() rounds halves to even, so
* floor(x + 0.5) is used. The count is clamped to one row of 48 LEDs.
.func led_code(n) {floor(32*sqrt(min(max(n, 0), 48)/48) + 0.5)}

* LEDs at full current for a load capacitance, 174 pF each (see led.spice)
.func led_count(cload) {floor(cload/174p + 0.5)}
