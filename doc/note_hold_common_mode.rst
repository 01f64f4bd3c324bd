Input common mode in hold
=========================

In hold the summing nodes move by beta (VOCM - 0.9 V), which is -72 mV at 1.62 V and +72 mV at 1.98 V. With a fixed drop across the VCMX replica the tail at ss, -40 C and the input pair at ss, 85 C (both at 1.62 V) came within 20 mV of vdsat or fell below it over that range.

The VCMX replica in hh_bias now takes its current from Rcmxsink (VCMX to ground), so the drop across Rcmx is 0.66 VCMX. The tail drop then grows with VDD and with the PMOS threshold, which is the direction that the hold shift needs, and the ratio does not depend on the resistor corner. The tail was widened for a lower vdsat. The ota bench now reads the gain with the hold common mode 0.1 V either side of where it settles (row ota_gain_input_range), and it stays at 72.9 dB or more at the four corners and the four crossings (``note_ota_gain_in_hold.rst``). At ss, -40 C with the common mode 0.1 V up the tail sits 9 mV below its vdsat, which the gain does not feel (``note_cascode_bias.rst``).

VCMX buffer
-----------

The replica drove VCMX through about 24 kohm, and each track phase had to recharge 2 x 1.47 pF of summing node through Mcm_p and Mcm_n. The time constant was near 70 ns against a 25 ns track, so each reset left most of the previous hold's shift behind. The hold-phase common mode took 9 to 16 cycles to settle and sat well below VCMX + beta (VOCM - 0.9 V) once it had (0.245 V and still falling after six cycles at ff, 85 C, 1.62 V, against 0.30 V).

The replica now ends at CMXR, and a unity-gain amplifier in hh_bias copies it onto VCMX. It is a five-transistor stage with a PMOS low-threshold pair (Mbufin_a, Mbufin_b, 120/1 um), a low-threshold NMOS mirror (Mbufload_d, Mbufload_o, 40/1 um) and a 150 uA tail (Mbuftail) from VBP. Cvcmx (31 x 31 um, about 2 pF) takes the first charge of the summing nodes when PH1E closes. PD stops the tail through VBP, and Mpdvcmx still pulls VCMX to ground.

The first cut (pair at L = 0.35 um, mirror at L = 0.5 um) put VCMX 19 to 40 mV above CMXR, because the mirror diode sat 0.2 to 0.4 V above the output. The longer devices and an output mirror device 5 % wider than the diode bring the offset to -0.2 to 7 mV over the four corners (hh_bias alone, operating point). The closed-loop output resistance is about 1.0 to 1.4 kohm.

Mcm_p and Mcm_n (2 um, in hh_sampnet) were left as they are: the summing nodes now reach VCMX well within one track phase. In the frozen-hold benches the common mode at the end of each track equals VCMX within 0.05 mV from the third track on at every corner (``xcm_reset_spread_mv``). In func at ss, -40 C the same reset level is within 1.3 mV from the fourth track and 1.8 mV at the third, after a first hold in which the summing nodes fall to -0.38 V (see ``note_frozen_hold.rst``).
