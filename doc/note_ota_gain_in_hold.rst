OTA gain in the hold loop
=========================

The ota bench reads the OTA's DC gain in the whole circuit, in hold, with hh_cmfb and the real flip-around network, and no ideal amplifier anywhere. It drives +0.5 V and then -0.5 V differential at the input, runs each into a long hold with the frozen-hold method of ``benches/frozen_hold.spice``, and takes the gain as the ratio of the differential OTA output (OTAP - OTAN) to the differential summing-node voltage at 10 Hz. It prints ``a0_pos_db`` and ``a0_neg_db``, and ``a0_db`` is the lower of the two. A run is void if its operating point is more than 10 mV from the transient or if the hold common mode moved more than 1 mV between the last two holds. The bench also prints the drain-source margin over vdsat of Mload and Mpcasc (``mload_margin_*_mv``, ``mpcasc_margin_*_mv``).

The earlier bench biased the inputs at VCMX with zero output and an ideal CMFB. In hold the summing nodes sit 70 to 90 mV lower and each output swings 0.25 V, and the gain read there was the design's best case.

Mload at the fast, hot, low-supply crossing
-------------------------------------------

At ff, 85 C, 1.62 V (res and cap low) Mload sat 32 mV inside triode in the hold loop, with 349 mV across it against a vdsat of 381 mV, and A0 read 70.6 dB. Its drain (SP) is VBNC less the VGS of Mncasc, so it equals the 10 uA drop across Rbnc. That drop is lowest with the resistors low and hot, while Mload's vdsat is highest hot (0.38 V against 0.25 V at ss, -40 C). Rbnc is now 55 um instead of 40 um. SP moves to 0.46 V at the crossing, which leaves 90 mV over Mload's vdsat and 116 mV over Mncasc's. At ss, -40 C, where the first-stage output sits highest, Mncasc keeps 195 mV.

Results
-------

Figures from ``signoff sim signoff/hastyhold.toml ota --corner C`` on the schematic. The crossing is row ota_gain_fast_hot_low_supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - a0_db
     - Hold common mode
     - Mload margin
     - Mpcasc margin
   * - tt
     - 81.9 dB
     - 0.408 V
     - 205 mV
     - 296 mV
   * - ss_hot
     - 74.7 dB
     - 0.279 V
     - 183 mV
     - 53 mV
   * - ss_cold
     - 83.0 dB
     - 0.193 V
     - 269 mV
     - 135 mV
   * - ff_cold
     - 86.1 dB
     - 0.530 V
     - 209 mV
     - 550 mV
   * - ff, 85 C, 1.62 V
     - 72.1 dB
     - 0.267 V
     - 90 mV
     - 148 mV

The two polarities agree within 0.02 dB at every corner.

Over the hold input range
-------------------------

The Mload and Mpcasc margins do not depend on the input common mode, because the first-stage common-mode loop holds FP and FN at VCMO1 and VBNC and VBPC are fixed. The input pair and the tail do depend on it. A sweep of the frozen summing nodes by -0.1 to +0.1 V at the crossing (a scratch copy of the ota bench, not a project bench) gave the following.

.. list-table::
   :header-rows: 1

   * - Shift
     - A0
     - Minput margin
     - Mtail margin
   * - -0.10 V
     - 56.7 dB
     - -65 mV
     - 324 mV
   * - -0.05 V
     - 64.1 dB
     - -18 mV
     - 288 mV
   * - 0
     - 72.1 dB
     - 30 mV
     - 245 mV
   * - +0.05 V
     - 74.9 dB
     - 78 mV
     - 199 mV
   * - +0.10 V
     - 73.9 dB
     - 128 mV
     - 153 mV

The same sweep stays between 70.1 and 75.9 dB at ss_hot, 81.1 and 84.0 dB at ss_cold and 81.7 and 87.5 dB at ff_cold (1.98 V). The tail keeps 15 mV at +0.1 V at ss_cold, and Mncasc keeps 49 mV at ss_hot, where Rbnc is high. The input pair therefore does not cover the whole hold input range at the fast, hot, low-supply crossing. Its drain (DP) follows VBPC, which is set by a 10 uA drop across Rbpc, so lowering DP there would take the same amount from Mpcasc at ss_hot (res high), which has 53 mV. A VBPC that follows the first-stage output level rather than the resistor corner would clear both. This is still open.
