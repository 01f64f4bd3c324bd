First-stage common-mode offset
==============================

The first-stage common-mode loop compares the sense currents at the first-stage outputs with Mcmref at VCMO1, and drives Mload through a 1:5 diode. The first cut held the outputs 20 mV above VCMO1, because the diode drain sat at 0.79 V while the Mload drains sat at 0.26 V, and because Mcmsource worked at 1 V of drain voltage while the tail worked at 0.28 V. The second stage then ran 25 % above its design current and VCMFB moved away from VCMB, which offsets the output common mode one for one.

The diode is now cascoded by Mloadcasc at the Mncasc density, and Mcmsource feeds a one-tenth copy of the input pair (Mcmcopy_p, Mcmcopy_n) whose common source follows the tail. The offset is now below 8 mV at every corner and resistor crossing, and the output common mode settles within 8 mV of VOCM.

Probing the loop in the frozen hold
-----------------------------------

A double-injection probe between the load-bias node (LG) and the Mload gates was tried first, in the frozen-hold bench at tt. It read -5.9 at 1 kHz with the summing nodes floating, because with LG open the loop through the summing-node common mode is positive feedback. That break is not a margin of the first-stage loop.

hh_ota now brings out the cascode drains (FP, FN) and the second-stage gates (GATEP, GATEN, which drive Mdrive and Msense) as separate ports, and hastyhold joins them. The loop bench breaks the first-stage loop there with an in-phase probe (vprobe_fp, vprobe_fn, iprobe_fp, iprobe_fn in ``benches/frozen_hold.spice``), next to the output common-mode loop at OTAP and OTAN. ``loop.pm_cm_deg`` is the worse of the two, and each is printed (``pm_cm_first_deg``, ``pm_cm_out_deg``).

.. list-table::
   :header-rows: 1

   * - Corner
     - First-stage loop at 1 kHz
     - pm_cm_first_deg
     - pm_cm_out_deg
   * - tt
     - 577
     - 101.6
     - 102.4
   * - ss_hot
     - 246
     - 102.6
     - 103.5
   * - ss_cold
     - 1015
     - 97.4
     - 101.2
   * - ff_cold
     - 1147
     - 99.0
     - 101.4
   * - ff, 85 C, 1.62 V
     - 258
     - 102.6
     - 103.3

The first-stage loop is the worse one at every corner.
