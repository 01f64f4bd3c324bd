OTA noise in hold
=================

The held noise is the sampled 2kT/(beta Cs) plus the noise that the OTA adds while it holds. The noise bench gives the second part from a .noise run of the frozen hold loop, integrated from 1 kHz to 10 GHz, and the figure is an estimate. The OTA part falls into two groups that you size separately.

The first stage (Minput, Mload) is referred to the input and integrated over the closed-loop bandwidth. Its differential part is about 2kT gamma (1 + eta)/(beta Cc), with eta = gm(Mload)/gm(Minput). It depends on Cc and eta, not on the tail current, as long as GBW follows the tail.

The second stage (Mdrive, Msource) injects its current noise into the output node. The loop suppresses it below the crossover, and the output node filters it above the non-dominant pole, so each side integrates to roughly kT gamma (1 + gm(Msource)/gm2)(1 + C1/Cc)/CL. Here CL is all the capacitance on the output and C1 the first-stage output node. This part depends neither on gm2 nor on GBW. The nulling resistor (Mnull) adds noise that scales the same way, as long as Rz gm2 is kept. The plan's budget of 2kT gamma (1 + eta)/(beta Cc) leaves this group out, and it was half of the held noise.

Sizing
------

Each output carries a kit MIM capacitor to VSS (Cload_p, Cload_n, 33 x 33 um, about 2.2 pF), which takes CL from about 1.6 to 3.8 pF. The second stage runs at about 1150 uA a side instead of 405 uA, so gm2/CL and the non-dominant pole stay where they were. Mdrive, Mnull and the replicas that copy their density (Msense, Mrzref, Mcmo1rep) keep their finger width and density, and Rz gm2 stays at 1.45 at tt, 85 C.

Msource runs at twice its former current density with L = 0.35 um. Its vdsat rises from 226 to 270 mV, so gm(Msource)/gm2 falls from 0.69 to 0.61. The short channel keeps its gate capacitance on VCMFB at 322 fF a side, close to the 313 fF of the first cut (see below). Mcmbrep in hh_bias has the same L and density, so VCMB still matches VCMFB.

The Miller capacitors are 38 x 38 um (2.9 pF instead of 1.5 pF), which halves the first-stage part. The tail carries about 600 uA (Mtail 720 um), so the hold loop still crosses at 100 MHz at tt, 85 C, with 71 degrees of phase margin. Minput, both cascodes, Mload, the load diode and its cascode, Mcmsource and the input-pair copies (Mcmcopy_p, Mcmcopy_n) are scaled with the tail current at their former densities, so every headroom of the first stage is kept. Mload is 1.5 um long, which cuts its flicker noise from 32 to 18 uV.

The output capacitors were later enlarged to 45.2 x 45.2 um and Mnull narrowed to 280 um, which took the noise to 168.7 uV at tt, 85 C (``doc/note_noise_target.rst``).

Results
-------

Contributions to the differential output noise at tt, 1.8 V, 85 C. Each row is one device of one side. The other side adds the same again.

========== =============== ==============
Device     First cut (uV)  Now (uV)
========== =============== ==============
Mdrive     94              60
Minput     64              45
Mload      62 (+32 1/f)    45 (+18 1/f)
Msource    55              33
Mnull      48              31
Mdrive 1/f 26              18
========== =============== ==============

The noise bench gives the following figures.

=============== ============== ============== =============
Corner          held_uv        sampled_uv     vn_uv
=============== ============== ============== =============
tt, 85 C        147.0 (222.7)  101.2 (99.1)   178.5 (243.7)
ss_hot, 85 C    138.7 (210.8)  94.4 (92.6)    167.8 (230.2)
=============== ============== ============== =============

Figures of the first cut are in parentheses. The specification's limit is 200 uV.

The other rows were rerun at tt (27 C) and at ss_cold, the slowest corner.

================ ======== ========= ========
Figure           Corner   First cut Now
================ ======== ========= ========
ota.a0_db        tt       84.8      81.9
ota.a0_db        ss_cold  87.1      84.2
loop.pm_dm_deg   tt       67.5      71.6
loop.pm_dm_deg   ss_cold  77.2      78.4
loop.pm_cm_deg   tt       100.5     102.0
loop.pm_cm_deg   ss_cold  96.4      94.9
settle.err_mv    tt       0.002     0.004
settle.err_mv    ss_cold  0.009     0.016
func.err_mv      tt       0.55      0.54
func.err_mv      ss_cold  0.53      0.52
func.pwr_mw      tt       2.9       5.6
================ ======== ========= ========

Attempts
--------

Every attempt below was run on the noise bench, with the same deck and post script.

#. NMOS loads from 24/0.5 to 12/1 um, which doubled their vdsat. OTA alone 221 uV at ss, 85 C (was 245). Not enough, and the output stage was the larger part.
#. Miller capacitor 2.2 pF with a 620 um tail. OTA alone 201 uV at ss, 85 C with 76 degrees. Not enough, because the output stage did not move.
#. Cload 1.5 pF, second stage at twice the current, Cc 2.2 pF, tail 527 uA. 193.6 uV at tt, 85 C (held 165). The output-stage part fell by half as expected, but Mload, which was not widened, left saturation.
#. Cload 2.2 pF, second stage at 2.5 times the current, Msource at twice the density. 187.9 uV at tt, 85 C. The output common mode fell by 46 mV because the VCMB replica no longer matched Msource.
#. As 4, with Cc 2.9 pF and a 600 uA tail. 176.0 uV at tt and 166.0 uV at ss, 85 C. The larger Msource gate capacitance slowed the CMFB refresh, so VCMFB was still moving at the end of the frozen-hold warm-up (8.8 mV against the bench's 10 mV limit at ss, 85 C).
#. Msource at L = 0.35 um and 10 uA/um, 232 fF of gate. The warm-up settled (0.7 mV), but the common-mode loop gain showed 49 degrees of phase at 1 kHz at tt, 85 C, and the bench refuses a loop above 45 degrees there.
#. Msource at L = 0.35 um and 7.1 uA/um, with the cascodes scaled to the new currents. 178.4 uV at tt and 168.2 uV at ss, 85 C, with 39 degrees at 1 kHz. With the input-pair copies scaled as well, this is the present design (178.5 and 167.8 uV).

Low-frequency common-mode loop
------------------------------

In hold, VCMFB is tied to the refresh capacitors, and the switches that would pull it to VCMB (the PH1 switches in hh_cmfb) or to VDD (Mpdfeedback) are open but leak at 85 C. With the capacitance on VCMFB this makes a high-pass corner near 1 kHz, the first point of the frozen-hold sweep. The corner was seen to rise when VCMB falls and when the gate capacitance of Msource shrinks, which points to that leakage, but the leaking device was not isolated. You should keep VCMB near VDD - 1.12 V and at least about 320 fF of Msource gate a side, or the frozen-hold bench may refuse the common-mode loop at 85 C. The first cut sat at 38 degrees at tt, 85 C, and the present design sits at 39 degrees.

At ff, 1.98 V, 85 C the phase at 1 kHz is 74 degrees for the first cut and 70 degrees for the present design, so the noise bench gives no figure at that corner for either design.
