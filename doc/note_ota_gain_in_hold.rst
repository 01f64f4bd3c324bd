OTA gain in the hold loop
=========================

The ota bench reads the OTA's DC gain in the whole circuit, in hold, with hh_cmfb and the real flip-around network, and no ideal amplifier anywhere. It drives +0.5 V and then -0.5 V differential at the input, runs each into a long hold with the frozen-hold method of ``benches/frozen_hold.spice``, and takes the gain as the ratio of the differential OTA output (OTAP - OTAN) to the differential summing-node voltage at 10 Hz. A run is void if its operating point is more than 10 mV from the transient or if the hold common mode moved more than 1 mV between the last two holds.

It then does the same with the input common mode at 0.9 V + 0.1 V/0.83 and 0.9 V - 0.1 V/0.83. In hold the summing nodes sit at VCMX + beta (VOCM - VINcm), so this moves the hold common mode 0.1 V below and above where it settles, the way a driver with an offset common mode would. No bench source touches the summing nodes. The common-mode feedback factor is a little above the differential 0.83, so the nodes move 0.10 to 0.107 V. The reader voids a run whose shift misses 0.1 V by more than 10 mV. The shifted holds run 300 ns longer than the settled ones, because at ff_cold with the common mode up the summing nodes still crept by 1 uV over the last 50 ns of a 100 ns hold, which put the frozen output 15 mV from the transient.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``a0_pos_db``, ``a0_neg_db``
     - gain holding +0.5 V and -0.5 V, hold common mode where it settles
   * - ``a0_db``
     - the lower of the two (rows ota_gain and ota_gain_fast_hot_low_supply)
   * - ``a0_low_pos_db`` and the like
     - gain with the hold common mode 0.1 V below (``low``) or above (``high``) its settled level
   * - ``xcm_shift_low_pos_mv`` and the like
     - distance of that frozen hold common mode from the settled one of the same polarity
   * - ``a0_range_db``
     - the lowest of the six (rows ota_gain_input_range and ota_gain_input_range_fast_hot_low_supply)
   * - ``mtail_margin_*_mv``, ``minput_margin_*_mv``, ``mpcasc_margin_*_mv``, ``mncasc_margin_*_mv``, ``mload_margin_*_mv``
     - drain-source voltage less vdsat of each first-stage device, the worse side, at each read

The earlier bench biased the inputs at VCMX with zero output and an ideal CMFB. In hold the summing nodes sit 70 to 90 mV lower and each output swings 0.25 V, and the gain read there was the design's best case.

Mload at the fast, hot, low-supply crossing
-------------------------------------------

At ff, 85 C, 1.62 V (res and cap low) Mload once sat 32 mV inside triode in the hold loop, with 349 mV across it against a vdsat of 381 mV, and A0 read 70.6 dB. Its drain (SP) was then a fixed current times Rbnc, so it fell with the resistor corner while Mload's vdsat is highest hot. Both cascode biases now come from device replicas (``note_cascode_bias.rst``), and SP no longer depends on the resistors.

Input pair at the bottom of the hold input range
------------------------------------------------

With the summing nodes 0.1 V below where they settle the input pair used to leave saturation, because DP sat one input VSG above ground and the pair's drain-source voltage was about the hold common mode itself. The gain then read 63.2 dB at ss_cold and about 65 dB at ff, 85 C, 1.62 V. The input pair's well is now on VDD and VBPC is referred to VCMO1 (``note_cascode_bias.rst``).

Results
-------

Figures from ``signoff sim signoff/hastyhold.toml ota --corner C`` at commit cd66bee, with the extracted core and the other blocks as schematics, and from ``signoff/crossings/hastyhold.toml`` for the crossings. Row ota_gain_fast_hot_low_supply runs the ff models at 85 C and 1.62 V with the resistors low, the same as ff_hot_low_rclow. The settled gain before the change is from the sign-off of commit 038d2f4 and ``doc/crossings.rst``.

.. list-table::
   :header-rows: 1

   * - Corner
     - a0_db before
     - a0_db
     - a0_range_db
     - lowest read
     - hold CM settled
     - shift reached
   * - tt
     - 82.2 dB
     - 82.0 dB
     - 81.3 dB
     - low neg
     - 0.411 V
     - -106 / +104 mV
   * - ss_hot
     - 75.5 dB
     - 77.4 dB
     - 73.6 dB
     - low neg
     - 0.287 V
     - -106 / +104 mV
   * - ss_cold
     - 80.0 dB
     - 83.7 dB
     - 82.3 dB
     - low pos
     - 0.200 V
     - -105 / +100 mV
   * - ff_cold
     - 86.4 dB
     - 84.8 dB
     - 84.4 dB
     - low neg
     - 0.529 V
     - -105 / +103 mV
   * - ss_hot_rclow
     - 74.0 dB
     - 76.6 dB
     - 73.5 dB
     - low pos
     - 0.257 V
     - -104 / +103 mV
   * - ff_hot_low_rchigh
     - 74.2 dB
     - 75.9 dB
     - 73.7 dB
     - low pos
     - 0.309 V
     - -107 / +106 mV
   * - ff_hot_low_rclow
     - 73.5 dB
     - 74.8 dB
     - 72.9 dB
     - low neg
     - 0.280 V
     - -104 / +104 mV
   * - ff_cold_rchigh
     - 86.7 dB
     - 85.6 dB
     - 85.3 dB
     - low pos
     - 0.565 V
     - -107 / +104 mV

The two polarities agree within 0.05 dB at every corner, and the low reads are the lowest everywhere.
