Nulling resistor headroom
=========================

The nulling resistors sit at the first-stage output, which is held at VCMO1 (0.73 to 0.81 V). At ss, -40 C and 1.62 V no device with its gate inside the rails has much overdrive at that level. An nfet_01v8_lvt would need its gate near 1.67 V, and a pfet_01v8_lvt with its well on the source has about 0.1 V of overdrive with its gate near ground.

The first cut (pfet_01v8_lvt of 40 um, bias chain at 10 uA) gave Rz = 3.7 kohm, 18 times 1/gm2, which put the zero near 30 MHz. At 3 times 1/gm2 the loop gain still stayed within 4 dB of unity from 100 to 320 MHz. The chain now runs at 40 uA through Mrzbias (10 um, the finger width of Mnull), and Mnull has its well on the first-stage output.

Mnull is 400 um (40 fingers) since the second stage was scaled for noise, so Rz is 116 ohm against 1/gm2 = 80 ohm. Rz gm2 is 1.45 at tt and at ss, 85 C, the same as with the 160 um device of the first cut, which stayed between 1.3 and 2.1 over the corners and the resistor crossings. Rz makes noise of its own (31 uV a side at tt, 85 C), which scales like that of the output stage. In the first cut a wider and a narrower Mnull both raised the total.

Rz bias sink
------------

Mrzsink sinks the 40 uA of Mrzbias from RZG, which sits one low-threshold VSG below the first-stage output level. At ss, -40 C RZG is only 0.12 V. Mrzsink was 8/1 um off VBN, with a vdsat of 149 mV, so it ran in triode and carried 35 uA instead of 40 uA.

A lower vdsat alone did not restore the current. Mrzsink at one eighth of the VBN density (64/1 um, fed from its own 16/1 um diode at 10 uA) had a vdsat of 63 mV under 125 mV, yet still carried 34.3 uA, because its diode sat at 0.66 V and the mirror lost 10 % to the drain-voltage difference. A 128/2 um pair gave the same. Mrzsinklevel, a wide low-threshold NMOS (40/0.15 um) in series above Mrzsinkdiode, now holds the diode's drain at 0.08 to 0.15 V, near that of Mrzsink. The current is 39.1 uA at ss, -40 C and 42.1 to 42.6 uA at the other corners, with Mrzsink's drain 28 mV or more above its vdsat.

Rz gm2 (gm of Mdrive over the conductance of Mnull, from the OTA alone at its old testbench point) is now 1.43 at tt, 1.29 at ss, 85 C, 1.73 at ss, -40 C and 1.65 at ff, -40 C, against 1.60, 1.48, 2.20 and 1.82 before. The spread over the corners fell from 1.49 to 1.35 to 1, and pm_hold moved by about 3 degrees, to 70.0 to 75.6 degrees.
