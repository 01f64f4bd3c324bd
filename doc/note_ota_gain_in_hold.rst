OTA gain in the hold loop
=========================

The ota bench reads the OTA's DC gain in the whole circuit, in hold, with hh_cmfb and the real flip-around network, and no ideal amplifier anywhere. It drives +0.5 V and then -0.5 V differential at the input, runs each into a long hold with the frozen-hold method of ``benches/frozen_hold.spice``, and takes the gain as the ratio of the differential OTA output (OTAP - OTAN) to the differential summing-node voltage at 10 Hz. It prints ``a0_pos_db`` and ``a0_neg_db``, and ``a0_db`` is the lower of the two. A run is void if its operating point is more than 10 mV from the transient or if the hold common mode moved more than 1 mV between the last two holds. The bench also prints the drain-source margin over vdsat of Mload and Mpcasc (``mload_margin_*_mv``, ``mpcasc_margin_*_mv``).

The earlier bench biased the inputs at VCMX with zero output and an ideal CMFB. In hold the summing nodes sit 70 to 90 mV lower and each output swings 0.25 V, and the gain read there was the design's best case.

Mload at the fast, hot, low-supply crossing
-------------------------------------------

At ff, 85 C, 1.62 V (res and cap low) Mload once sat 32 mV inside triode in the hold loop, with 349 mV across it against a vdsat of 381 mV, and A0 read 70.6 dB. Its drain (SP) was then a fixed current times Rbnc, so it fell with the resistor corner while Mload's vdsat is highest hot. Both cascode biases now come from device replicas (``note_cascode_bias.rst``), and SP no longer depends on the resistors.

Results
-------

Figures from ``signoff sim signoff/hastyhold.toml ota --corner C`` on the schematic, and from ``signoff/crossings/hastyhold.toml`` for the resistor crossings. Row ota_gain_fast_hot_low_supply runs the ff models at 85 C and 1.62 V with the resistors low, the same as ff_hot_low_rclow.

.. list-table::
   :header-rows: 1

   * - Corner
     - a0_db
     - Hold common mode
     - Mload margin
     - Mpcasc margin
   * - tt
     - 82.2 dB
     - 0.408 V
     - 199 mV
     - 199 mV
   * - ss_hot
     - 75.5 dB
     - 0.281 V
     - 134 mV
     - 108 mV
   * - ss_cold
     - 80.0 dB
     - 0.196 V
     - 328 mV
     - 313 mV
   * - ff_cold
     - 86.4 dB
     - 0.529 V
     - 284 mV
     - 299 mV
   * - ss_hot_rclow
     - 74.0 dB
     - 0.250 V
     - 133 mV
     - 108 mV
   * - ff_hot_low_rchigh
     - 74.2 dB
     - 0.302 V
     - 80 mV
     - 66 mV
   * - ff_hot_low_rclow
     - 73.5 dB
     - 0.271 V
     - 79 mV
     - 66 mV
   * - ff_cold_rchigh
     - 86.7 dB
     - 0.565 V
     - 285 mV
     - 299 mV

The two polarities agree within 0.03 dB at every corner.

Over the hold input range
-------------------------

The Mload and Mpcasc margins do not depend on the input common mode, because the first-stage common-mode loop holds FP and FN at VCMO1 and VBNC and VBPC do not follow the summing nodes. The input pair and the tail do depend on it. The input pair's drain-source voltage is the hold common mode plus 4 to 20 mV, so a lower common mode is taken from the input pair alone. A sweep of the frozen summing nodes by -0.1 to +0.1 V (a scratch copy of the ota bench, positive full-scale hold, not a project bench) gave the following.

.. list-table::
   :header-rows: 1

   * - Shift
     - A0, ff_hot_low_rclow
     - Minput margin
     - A0, ss_cold
     - Minput margin
   * - -0.10 V
     - 65.1 dB
     - 4 mV
     - 64.5 dB
     - -38 mV
   * - -0.05 V
     - 71.1 dB
     - 53 mV
     - 73.6 dB
     - 10 mV
   * - 0
     - 73.5 dB
     - 102 mV
     - 80.0 dB
     - 59 mV
   * - +0.05 V
     - 74.5 dB
     - 151 mV
     - not run
     - not run
   * - +0.10 V
     - 75.0 dB
     - 200 mV
     - 83.0 dB
     - 159 mV

With the earlier resistor bias the same sweep at ff_hot_low_rclow gave 56.7 dB at -0.1 V and 64.1 dB at -0.05 V, and stayed between 81.1 and 84.0 dB at ss_cold. The tail keeps 10 mV at +0.1 V at ss_cold. The other corners were not swept again. A summing-node common mode 0.1 V below its nominal hold level is therefore still outside the range at both corners. Covering it would need a VBPC that follows the hold common mode itself, not a replica that sits at ground.
