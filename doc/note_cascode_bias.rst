Cascode bias
============

hh_bias makes VBPC and VBNC from replicas of the first-stage devices, with no resistor in either chain. The first-stage output level (FP, FN) is held at VCMO1 by the first-stage common-mode loop, so the room left for the input pair and Mpcasc is set by the tail voltage, and the room for Mncasc and Mload by VCMO1. Each bias only has to split its room between the two devices it serves.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - Msrc_bpc
     - pfet_01v8, 32/0.5 um, 2 fingers
     - 26 uA from VBP at the Mtail density into BPCT
   * - Mbpcin
     - pfet_01v8, 5.08/0.3 um, well on BPCT
     - one finger of Minput at its density (16 uA), gate and drain at ground, so BPCT is one input-pair VSG above ground
   * - Mbpcrep
     - pfet_01v8_lvt, 8/0.35 um, well on VDD
     - diode from BPCT down to VBPC, 1.4 times the Mpcasc density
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

Mpcasc copies the VSG of Mbpcrep at a slightly lower density, so the input pair drains (DP, DN) sit a little below BPCT, which is the VSG of an input device at its own current. The input pair's drain-source voltage is then its gate voltage (the hold common mode) plus a small difference, 4 to 20 mV at the corners below. A PMOS input stays saturated while its drain stays below its gate plus its threshold, and with this bias that condition no longer depends on the threshold, the supply or the resistor corner. Mpcasc keeps what is left between DP and VCMO1, which is one input VSG less VCMO1 and the small difference, and does not depend on the resistors either.

NMOS side
---------

SP is the VGS of Mbncref at 10 uA, because Mbncrep matches Mncasc. The window for SP (from Mload's vdsat up to VCMO1 less Mncasc's vdsat) was read from the frozen hold at every corner and crossing. Its middle stays between 0.46 and 0.49 V everywhere, because VCMO1 and the two vdsat values move together. Mbncref gives 0.51 V at ss, 85 C and 0.45 V at ff, 85 C, and rises at -40 C, where the window is more than twice as wide.

Why the resistor drops were replaced
------------------------------------

VBPC used to be VDD less a 10 uA drop across Rbpc (res_high_po, 66 um) less the VSG of Mbpcrep, and SP was the 10 uA drop across Rbnc (55 um). Both drops follow the resistor corner (about 11 % each way), which moved VBPC by about 0.2 V and SP by about 0.11 V between the high and low resistor corners. At 85 C and 1.62 V the input pair and Mpcasc share only 180 to 195 mV over their vdsat values, and Mload and Mncasc 200 to 240 mV, so either corner pushed one device out of saturation. With the resistors low at ss, 85 C the input pair sat 26 mV inside triode and A0 was 65.5 dB. With the resistors high at ff, 85 C Mpcasc was 23 mV and Mncasc 5 mV inside triode and A0 was 70.0 dB.

The pfet_01v8_lvt cascodes stay. With pfet_01v8 cascodes (threshold 1.09 V at L = 0.3 um at ss, -40 C) VBPC would have to lie below ground at that corner. With the replica chain VBPC is 0.49 to 0.61 V over the corners.

Results
-------

A0 is ``ota.a0_db`` from ``signoff sim signoff/hastyhold.toml ota --corner C`` (and ``signoff/crossings/hastyhold.toml`` for the crossings), on the schematic, before and after the change. The Mload and Mpcasc margins are the bench's own figures. The Minput and Mncasc margins (drain-source voltage less vdsat) come from a scratch copy of the same deck that also prints the operating point of the positive full-scale hold. That copy is not a project bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - A0 before
     - A0 after
     - Minput
     - Mpcasc
     - Mncasc
     - Mload
   * - tt
     - 81.9 dB
     - 82.2 dB
     - 243 mV
     - 199 mV
     - 119 mV
     - 199 mV
   * - ss_hot
     - 74.7 dB
     - 75.5 dB
     - 90 mV
     - 108 mV
     - 102 mV
     - 134 mV
   * - ss_cold
     - 83.0 dB
     - 80.0 dB
     - 59 mV
     - 313 mV
     - 135 mV
     - 328 mV
   * - ff_cold
     - 86.1 dB
     - 86.4 dB
     - 394 mV
     - 299 mV
     - 141 mV
     - 284 mV
   * - ss_hot_rclow
     - 65.5 dB
     - 74.0 dB
     - 60 mV
     - 108 mV
     - 102 mV
     - 133 mV
   * - ff_hot_low_rchigh
     - 70.0 dB
     - 74.2 dB
     - 132 mV
     - 66 mV
     - 127 mV
     - 80 mV
   * - ff_hot_low_rclow
     - 72.1 dB
     - 73.5 dB
     - 102 mV
     - 66 mV
     - 128 mV
     - 79 mV
   * - ff_cold_rchigh
     - 86.6 dB
     - 86.7 dB
     - 430 mV
     - 299 mV
     - 140 mV
     - 285 mV

Row ota_gain_fast_hot_low_supply (ff_cold models at 85 C and 1.62 V, the same as ff_hot_low_rclow) now reads 73.5 dB. The two output polarities agree within 0.03 dB at every corner. The margins at the two resistor corners of ff, 85 C, 1.62 V are now within 1 mV of each other.

The gain at ss_cold fell by 3 dB, because the input pair now takes the small end of the split there. The hold common mode is lowest at that corner (0.196 V), while Mpcasc keeps 313 mV. The input pair therefore has less room for a summing-node common mode below its nominal hold level at ss_cold than before (73.6 dB at -50 mV and 64.5 dB at -0.1 V, see ``note_ota_gain_in_hold.rst``). A replica that follows the hold common mode, for example one at VCMX with a drop that does not depend on the resistors, would keep that room. It was not built.

Rest of the circuit
-------------------

The same commit was run through the other benches on the schematic. The before figures are from the commit it started from, run the same way.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Before
     - After
   * - loop, tt
     - pm_dm_deg, pm_cm_deg
     - 71.0, 101.7 deg
     - 70.8, 101.5 deg
   * - loop, ss_hot
     - pm_dm_deg, pm_cm_deg
     - 70.4, 102.8 deg
     - 70.8, 102.6 deg
   * - noise, tt (85 C)
     - vn_uv
     - 180.4 uV
     - 179.8 uV
   * - noise, ss_hot (85 C)
     - vn_uv
     - 169.1 uV
     - 168.8 uV
   * - noise, ff_cold (85 C)
     - vn_uv
     - 193.6 uV
     - 192.3 uV
   * - func, tt
     - err_mv, pwr_mw
     - 0.49 mV, 6.09 mW
     - 0.49 mV, 6.13 mW
   * - func, ss_cold
     - err_mv
     - 0.47 mV
     - 0.48 mV
   * - powerdown, tt
     - pd_ua
     - 1.65 uA
     - 1.65 uA

The chain adds 16 uA from the supply, 0.04 mW at tt. PD high takes VBP to VDD and VBN to ground, so Msrc_bpc and Msink_bpc are off, and hh_bias alone draws 6 nA from VDD in power-down (operating point at tt). Every current in the chain is mirrored from IREF, and there is no self-biased loop to start.
