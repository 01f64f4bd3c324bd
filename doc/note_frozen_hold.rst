Frozen-hold benches
===================

The ota, loop and noise benches share ``benches/frozen_hold.spice``. Each runs the whole circuit through six track and hold cycles, the last hold lasting 100 ns, then holds every node that has no DC path in hold (XP, XN, VCMFB and the flip switches' gate and bootstrap nodes) at the voltage the transient left, and runs its operating point, AC and noise analyses there. The flip switches' inner nodes are reached only through the ``node_*`` aliases at the top of that file, so you rename them there when the core comes from its extraction.

Start from the settled state
----------------------------

The operating point at time zero is taken in hold. For that operating point only, bench sources hold XP and XN at VCMX and hold VCMFB - (OUTP + OUTN)/2 at VCMB - VOCM, which is the voltage that the CMFB capacitors share once their loop has settled. Each acts through 1 ohm and a 1e9 H inductor, so the transient runs free, and each is opened before the frozen analyses.

A first cut took the operating point in track. The input switches are then on, and their bootstrapped gates have no DC path, so the first track phase did not sample the input. At ss, -40 C with a full-scale input the first hold put both summing nodes near 0.9 V with no differential output. In hold the input switches are off and their bootstrap capacitors charge at the operating point.

Settling check
--------------

``benches/frozen.py`` reads the summing-node record of the transient and prints, for each cycle, the common mode (XP + XN)/2 over the last 2.5 ns of track and over 3.95 to 23.95 ns after the CLK fall, the window that func uses for ``xcm_hold_v``. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``xcm_hold_v``
     - hold common mode of the last hold, as func reads it
   * - ``xcm_frozen_v``
     - (XP + XN)/2 at the frozen operating point
   * - ``xcm_drift_mv``
     - change of the hold common mode between the last two holds
   * - ``xcm_spread_mv``
     - largest distance of a hold from the last one, from the third hold on
   * - ``xcm_reset_spread_mv``
     - the same for the end-of-track level

The run is void (non-zero exit) if ``xcm_drift_mv`` is over 1 mV or the operating point is more than 10 mV from the transient. The ota bench prints each figure for both polarities, with ``_pos`` or ``_neg`` in its name.

Results
-------

From the loop bench (zero input) and the func bench, schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - loop xcm_hold_v
     - loop xcm_frozen_v
     - func xcm_hold_v
     - xcm_drift_mv
     - xcm_spread_mv
     - xcm_reset_spread_mv
   * - tt
     - 0.4128 V
     - 0.4124 V
     - 0.4108 V
     - 0.13
     - 0.98
     - 0.014
   * - ss_hot
     - 0.2818 V
     - 0.2837 V
     - not run
     - 0.20
     - 1.14
     - 0.012
   * - ss_cold
     - 0.1965 V
     - 0.1970 V
     - 0.1948 V
     - 0.60
     - 2.57
     - 0.018
   * - ff_cold
     - 0.5371 V
     - 0.5346 V
     - not run
     - 0.09
     - 0.94
     - 0.011

The end of each track reaches VCMX within 0.05 mV from the third cycle on at every corner. What still moves in hold from the third hold on (up to 2.6 mV in the loop bench and 3.5 mV in the ota bench) follows the output common mode, which the switched-capacitor CMFB corrects by about half each cycle after the disturbance of the first hold. The summing nodes follow it by beta.

func starts VCMFB at VDD - 1.2 V, which is 0.12 V above its settled value at ss, -40 C. There the first hold's output common mode is 0.14 V and the summing nodes fall to -0.38 V, and the hold common mode needs about ten cycles to come within 1.5 mV. Starting func from the same settled state as the frozen-hold benches would remove that.
