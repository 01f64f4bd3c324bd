Cascode bias
============

The first stage is a PMOS-input telescopic stage. Its column from VDD down is Mtail, the input pair (gates on the summing nodes, drains DP and DN), Mpcasc, Mncasc and Mload. The first-stage common-mode loop holds the cascode drains (FP, FN) at VCMO1, which is also the gate voltage of the second-stage drivers, so VCMO1 splits the column in two. Above it the input pair and Mpcasc share what the tail leaves, and below it Mncasc and Mload share VCMO1. hh_bias makes VBPC and VBNC from replicas, so that each bias only places the split between the two devices it serves.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - Minput_p, Minput_n
     - pfet_01v8, 88.56/0.3 um, 18 fingers, well on VDD
     - input pair; the body effect raises its VSG where the tail has room
   * - Msrc_bpc
     - pfet_01v8, 32/0.5 um, 2 fingers
     - 27.6 uA from VBP into BPCT
   * - Rbpc
     - res_high_po_0p35, 8.2 um
     - lifts BPCT 0.17 V above BPCD at 18 uA
   * - Mbpcin
     - nfet_01v8, 2.48/0.4 um
     - diode at the Mcmo1rep density, so BPCD copies VCMO1
   * - Mbpcrep
     - pfet_01v8_lvt, 22.4/0.35 um, 2 fingers, well on VDD
     - diode from BPCT down to VBPC at half the Mpcasc density, so DP sits about 70 mV above BPCT
   * - Msink_bpc
     - nfet_01v8, 2/1 um
     - 10 uA from VBN out of VBPC
   * - Msrc_bnc
     - pfet_01v8, 11.25/0.5 um
     - 10 uA from VBP into VBNC
   * - Mbncrep
     - nfet_01v8, 1.1/0.3 um
     - diode at the Mncasc density from VBNC down to BNCS
   * - Mbncref
     - nfet_01v8_lvt, 16/1 um, 2 fingers
     - diode from BNCS to ground, sets the Mload drain voltage (SP)

PMOS side
---------

Mpcasc keeps a fixed room above VCMO1: DP sits at VCMO1 plus the drop across Rbpc plus the VSG difference between Mpcasc and its less dense replica. That is 0.24 V at tt and leaves Mpcasc 60 to 170 mV over its vdsat at every corner and crossing, whatever the hold common mode. The input pair takes the rest, so a summing-node common mode 0.1 V below its settled level comes off the input pair alone.

The input pair's well is on VDD. Its body bias is then the tail's own drain-source voltage, so the threshold rises most where the tail has the most room (0.30 V of body bias at ff, 85 C, 1.62 V against 0.17 V at ss, -40 C, where the hold common mode settles). That gives the PMOS half 60 to 70 mV more room at the hot, low-supply corners, where it was short, for 36 mV of tail room at ss, -40 C, where the tail was short too. A lower summing-node common mode also lowers the tail and raises the body bias, so the input pair's margin falls by only 0.82 V per volt of common mode. Mcmcopy_p and Mcmcopy_n, the one-tenth copies in the first-stage common-mode loop, have their wells on VDD too.

Rbpc sets only the part of DP above VCMO1, about 0.17 V. Its corner moves that by about 7.5 % each way (13 mV), which the crossings below cover. The whole VBPC level is not a resistor drop, for the reason given at the end of this note.

NMOS side
---------

SP is the VGS of Mbncref at 10 uA, because Mbncrep matches Mncasc. The window for SP (from Mload's vdsat up to VCMO1 less Mncasc's vdsat) was read from the frozen hold at every corner and crossing. Its middle stays between 0.46 and 0.49 V everywhere, because VCMO1 and the two vdsat values move together. Mbncref gives 0.51 V at ss, 85 C and 0.45 V at ff, 85 C, and rises at -40 C, where the window is more than twice as wide. The NMOS side does not depend on the summing-node common mode.

Hold input range
----------------

The plan asks that the first stage stays saturated for a hold common mode of VCMX + beta (VOCM - 0.9 V) +/- 0.1 V at both supply extremes. The hold common mode follows the input common mode (by beta, about 0.83), so a driver whose common mode is some tens of mV off moves it. With VBPC from an input-pair finger whose gate was at ground, DP sat one input VSG above ground and the input pair's drain-source voltage was about the hold common mode itself. At 0.1 V below the settled level the input pair was in triode, and the gain read 63.2 dB at ss_cold on the ota bench and 65.3 dB at ff, 85 C, 1.62 V on the scratch deck below.

The room above VCMO1 is shared between three devices over the range. The tail needs its vdsat at the top of the range, and the input pair and Mpcasc need theirs at the bottom, so the sum of the three margins has to cover 0.2 V. Before the change that sum was 472 mV at ss_cold, where it was badly split (Mpcasc 313 mV, tail 102 mV, input pair 57 mV), and 386 to 422 mV at the hot, low-supply corners, where the PMOS half held only 73 to 102 mV at the bottom of the range for its two devices and the tail kept 216 to 246 mV it did not need.

Three attempts were tried on a scratch DC deck: hh_bias and hh_ota alone, the summing nodes driven at each corner's settled hold common mode (from the ota bench) and 0.05 V and 0.1 V either side, the output held at +0.5 V differential and its common mode at VOCM by ideal loops, and the gain read by an AC run at 10 Hz with those loops open. It agrees with the ota bench within 0.5 dB (80.4 against 80.0 dB at ss_cold, 75.6 against 75.6 dB at ss_hot, before the change). It is not a project bench. The table gives the lowest gain of each attempt over the range.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_hot
     - ss_cold
     - ff_hot_low_rclow
     - ss_hot_rclow
   * - Drawn before the change
     - 65.3 dB
     - 63.8 dB
     - 65.3 dB
     - 60.5 dB
   * - 1: VBPC from a VCMO1 replica lifted by Rbpc (4 um), pair well on the tail
     - 68.9 dB
     - 81.6 dB
     - 68.1 dB
     - 66.4 dB
   * - 2: pair well on VDD, VBPC as drawn
     - 74.6 dB
     - 73.8 dB
     - 73.5 dB
     - 72.6 dB
   * - 3a: both, BPCT from an NMOS diode four times the Mcmo1rep density
     - 72.5 dB
     - 83.2 dB
     - 73.5 dB
     - 69.3 dB
   * - 3b: both, BPCT from a Mcmo1rep-density diode and Rbpc (drawn)
     - 74.0 dB
     - 83.2 dB
     - 73.5 dB
     - 73.5 dB

The first attempt gives ss_cold all the room it needs but can't add room at the hot corners, where Mpcasc and the input pair share 70 to 100 mV at the bottom of the range whatever Rbpc is. The second gives the hot corners their room but leaves the input pair 10 mV over its vdsat at the bottom of the range at ss_cold. In 3a the lift is a difference of NMOS overdrives, which is 70 mV larger at ss than at ff, and Mpcasc kept only 23 mV at ff, 85 C with a density ratio of three (72.9 dB) while the input pair at ss, 85 C, res low fell to 10 mV with a ratio of four. 3b is drawn. After it the sizing tool was run again from its operating point (``dsr/README.md``), which trimmed the first-stage widths by 3 % or less, and the scratch deck read 73.4, 83.1, 73.3 and 73.2 dB.

Results
-------

Figures from ``signoff sim signoff/hastyhold.toml ota --corner C`` and ``signoff sim signoff/crossings/hastyhold.toml ota --corner C`` at commit cd66bee, with the extracted core and the other blocks as schematics. ``a0_range_db`` is the lowest of the six gain reads over the range (row ota_gain_input_range, ``note_ota_gain_in_hold.rst``). The margins are the bench's own drain-source voltage less vdsat, the worse side and polarity, at the read named. The summing nodes moved 0.100 to 0.107 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - a0_range_db
     - Minput, 0.1 V below
     - Mpcasc, 0.1 V below
     - Mncasc, settled
     - Mload, settled
     - Mtail, 0.1 V above
   * - tt
     - 81.3 dB
     - 275 mV
     - 132 mV
     - 108 mV
     - 198 mV
     - 46 mV
   * - ss_hot
     - 73.6 dB
     - 47 mV
     - 131 mV
     - 90 mV
     - 132 mV
     - 39 mV
   * - ss_cold
     - 82.3 dB
     - 153 mV
     - 159 mV
     - 125 mV
     - 327 mV
     - -9 mV
   * - ff_cold
     - 84.4 dB
     - 512 mV
     - 129 mV
     - 131 mV
     - 282 mV
     - 50 mV
   * - ss_hot_rclow
     - 73.5 dB
     - 62 mV
     - 90 mV
     - 90 mV
     - 131 mV
     - 63 mV
   * - ff_hot_low_rchigh
     - 73.7 dB
     - 81 mV
     - 105 mV
     - 114 mV
     - 79 mV
     - 64 mV
   * - ff_hot_low_rclow
     - 72.9 dB
     - 97 mV
     - 62 mV
     - 114 mV
     - 78 mV
     - 88 mV
   * - ff_cold_rchigh
     - 85.3 dB
     - 501 mV
     - 171 mV
     - 131 mV
     - 283 mV
     - 22 mV

The tail is the one device that leaves saturation over the range. At ss_cold with the common mode 0.1 V up its drain-source voltage is 9 mV below its vdsat, against 3 mV above it before the change, because the input pair's body effect takes 36 mV there. The gain does not feel it (the tail sets only the common-mode current, and the first-stage loop follows it): the high reads are the highest at that corner. The sizing tool's tail headroom check states the same at its own estimate, and only a lower VCMX at ss, -40 C would lift it, which the bottom-plate switches also see.

Tail headroom
-------------

Three changes to the first stage were run once through ``signoff sim signoff/hastyhold.toml ota --corner ss_cold --samples 0`` on copies of commit 7ec49e0 (extracted core), to see what lifts the tail at the top of the hold input range. None is drawn.

.. list-table::
   :header-rows: 1

   * - Change
     - Mtail over its vdsat, common mode 0.1 V up
     - Outcome
   * - none (drawn)
     - -8.6 mV
     - every figure read, ota_gain_input_range 82.2 dB
   * - Mtail 1.5 times as wide (1122.48 um, 72 fingers)
     - not read
     - the tail current rises with the width at the same VBP, and the hold common mode still moved 3.1 mV between the last two holds, so the run is void
   * - Mtail at L = 0.35 um instead of 0.5 um
     - not read
     - the tail current rises again, and the frozen operating point of AP is 131 mV from the transient, so the run is void
   * - input pair 1.5 times as wide (132.84 um, 27 fingers)
     - +78.2 mV
     - the pair's VSG falls and the tail gains 87 mV, but the input pair keeps only 44 mV over its vdsat 0.1 V below the settled common mode, and the hold common mode moved 1.25 mV between the last two holds, so the run is void

A lower vdsat at the same current needs the tail and its mirror in hh_bias scaled together, and a wider input pair lowers beta and moves the noise, the settling and the sizing tool's whole first stage. Either is a redesign of the first stage, which was not made, so the tail stays 9 mV under its vdsat at that one corner, where the gain is the highest of the range.

Rest of the circuit
-------------------

The same design was run through the other benches at the corners where each figure is worst, with the extracted core and the other blocks as schematics. The before figures are from the sign-off of commit 038d2f4 (README and datasheet, which give the typical and worst corner of each row) and, for ff_hot_low_rclow, from ``doc/crossings.rst``.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Before
     - After
   * - loop, tt
     - pm_dm_deg, pm_cm_deg
     - 70.8, 101.6 deg
     - 70.5, 101.5 deg
   * - loop, ss_hot
     - pm_dm_deg, pm_cm_deg
     - not recorded
     - 70.6, 102.7 deg
   * - loop, ss_cold
     - pm_dm_deg, pm_cm_deg
     - not recorded, 97.2 deg
     - 75.5, 97.9 deg
   * - loop, ff_hot_low_rclow
     - pm_dm_deg, pm_cm_deg
     - 68.2, 102.5 deg
     - 68.2, 102.7 deg
   * - noise, tt (85 C)
     - vn_uv
     - 180.2 uV
     - 179.8 uV
   * - noise, ff_cold (85 C)
     - vn_uv
     - 193.2 uV
     - 192.6 uV
   * - func, tt
     - err_mv, pwr_mw
     - 1.06 mV, 6.21 mW
     - 1.04 mV, 6.19 mW
   * - func, ss_cold
     - err_mv, lead_ns
     - not recorded, 0.4994 ns
     - 0.70 mV, 0.4994 ns
   * - func, ff_cold
     - err_mv, pwr_mw
     - 1.44 mV, not recorded
     - 1.42 mV, 6.54 mW
   * - settle, ff_cold
     - err_mv
     - 0.0055 mV
     - 0.0044 mV
   * - startup, tt
     - cycles
     - 12
     - 11
   * - powerdown, tt
     - pd_ua
     - 1.65 uA
     - 1.64 uA
   * - stress, ff_cold
     - vmax_v, phase_swing_v
     - 2.04, 2.06 V
     - 2.035, 2.052 V
   * - model, ss_hot
     - sndr_err_db
     - 1.89 dB
     - 1.95 dB

The model bench at ss_hot read 101.53 dB on the transistors and 103.48 dB from the model, against 101.21 and 103.10 dB before, so the model's agreement row keeps only 0.05 dB of margin there. sfdr, track, offset and the other corners of these benches were not run on this design.

The chain draws 27.6 uA from the supply as before. PD takes VBP to VDD, so Msrc_bpc is off and Rbpc and Mbpcin carry no current in power-down. Every current in the chain is mirrored from IREF, and there is no self-biased loop to start.

Why the resistor drops were replaced
------------------------------------

VBPC used to be VDD less a 10 uA drop across Rbpc (66 um) less the VSG of Mbpcrep, and SP was the 10 uA drop across Rbnc (55 um). Both drops follow the resistor corner (about 11 % each way), which moved VBPC by about 0.2 V and SP by about 0.11 V between the high and low resistor corners. With the resistors low at ss, 85 C the input pair sat 26 mV inside triode and A0 was 65.5 dB. With the resistors high at ff, 85 C Mpcasc was 23 mV and Mncasc 5 mV inside triode and A0 was 70.0 dB. The pfet_01v8_lvt cascodes stay. With pfet_01v8 cascodes (threshold 1.09 V at L = 0.3 um at ss, -40 C) VBPC would have to lie below ground at that corner.
