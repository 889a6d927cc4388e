* microLED model

* One blue microLED, after Chung et al., "A Dynamic Compensated and 95%
* High-Efficiency Supply Buffer in RGB Virtual Pixel MicroLED Display for
* Reducing Ghosting by 73% and Achieving Four Times Screen Resolution",
* IEEE Transactions on Power Electronics, vol. 36, 2021, Section I and
* Fig. 3(c): 8 pF at zero bias rising to 174 pF at full drive.
*
* The forward voltage is scaled down to 1.3 V at 104.2 uA (5 mA over 48 LEDs),
* so the cathode stays above ground with the rail at 1.5 V. VJ is set above
* that voltage to keep the junction term out of the FC linear region. TT makes
* up the rest of the 174 pF at 104.2 uA, about 163 pF of diffusion capacitance.
.model microled D(IS=1.27e-15 N=2 CJO=8p VJ=2.8 M=0.5 FC=0.5 TT=80.96n)
