Bottom-plate switch
===================

Mbottom shorts XP to XN while PH1E is high, and Mcm_p and Mcm_n hold both summing nodes at VCMX. The differential input current of the tracking phase flows through Mbottom, so its resistance adds to the tracking pole. The plan budgets 30 ohm or less at every corner over VCMX +/- 0.1 V. Mbottom is a standard nfet_01v8 of 72 um in 12 fingers of 6 um at L = 0.15 um.

Mbottom was first drawn at 48 um, which gave 36 ohm at VCMX = 0.45 V at ss, -40 C (schematic), and was then widened to 72 um.

Where the switch works
----------------------

The summing nodes sit at VCMX while the bottom-plate switches conduct. VCMX comes from the replica and follower in hh_bias, and it follows the PMOS threshold and the supply, so it moves by 0.19 V over the corners. The func bench prints the level of XP, XN and VCMX over the last 5 ns of the track phase (``vcmx_track_v``, ``xcm_track_v``). The core's switch bench takes VCMX from hh_bias too and prints it as ``vcmx_v``.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCMX in the whole circuit (func)
     - VCMX from hh_bias alone (core_ron)
     - Range read by core_ron
   * - tt
     - 0.418 V
     - 0.418 V
     - 0.318 to 0.518 V
   * - ss_hot
     - 0.368 V
     - 0.367 V
     - 0.267 to 0.467 V
   * - ss_cold
     - 0.272 V
     - 0.270 V
     - 0.170 to 0.370 V
   * - ff_cold
     - 0.465 V
     - 0.465 V
     - 0.365 to 0.565 V

The func figures come from ``signoff sim signoff/hastyhold.toml func`` on the extracted core. The summing nodes in track match VCMX within 0.03 mV at every corner.

``benches/core_ron.sp`` used to sweep 0.35, 0.45 and 0.55 V at every corner. That range reads the ss corners up to 0.18 V above any level where the switch conducts in the circuit, and the 41.1 ohm that it gave at ss_hot was read at 0.55 V. The bench now instantiates hh_bias (its schematic netlist) with the 20 uA reference and PD low, and drives each probe's VCMX through a follower at the bias output plus -0.1, 0 or +0.1 V.

Each figure below is ``ron_bottom_max`` of ``signoff sim signoff/hh_core.toml core_ron --corner CORNER`` on the extracted core. It reads the differential drop across Mbottom, with the two Mcm in series beside it, for 100 uA.

.. list-table::
   :header-rows: 1

   * - Sweep
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 0.35 to 0.55 V (sign-off of 038d2f4)
     - 19.1 ohm
     - 41.1 ohm
     - 37.1 ohm
     - 8.9 ohm
   * - VCMX +/- 0.1 V
     - 17.9 ohm
     - 30.5 ohm
     - 18.0 ohm
     - 9.1 ohm

At the real level the switch misses the budget only at ss_hot, by 0.5 ohm.

Sizing estimate
---------------

The sizing tool used to estimate the slow-corner resistance as the typical table's value at a 1.62 V gate drive times 1.35, with the source at 0.45 V, and read 27.6 ohm for 72 um. It now reads the ss 85 C table (``build/dsr/lut_ss85.npz``, built by ``make lut``) with the source at ``vcmx_slow + vcmx_span`` = 0.47 V, and reads 28.5 ohm for 72 um against the bench's 30.5 ohm. The remaining 7 % was not split up further. The table holds one 5 um finger, against 12 fingers of 6 um in the core.

Bench time
----------

core_ron is quasi-static, so its step cap was raised from 20 ps to 0.1 ns. On the extracted core every printed figure moved by less than 0.01 ohm:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - Input
     - Flip
     - Bottom-plate
     - Common-mode
     - Wall time
   * - ss_hot
     - 20 ps
     - 34.551
     - 34.258
     - 30.456
     - 1237.6
     - 138 s
   * - ss_hot
     - 0.1 ns
     - 34.557
     - 34.263
     - 30.456
     - 1237.6
     - 52 s
   * - ff_cold
     - 20 ps
     - 11.793
     - 11.979
     - 9.087
     - 408.45
     - 113 s
   * - ff_cold
     - 0.1 ns
     - 11.793
     - 11.979
     - 9.087
     - 408.45
     - 52 s

Both runs of each pair shared the machine with one other simulation. In the sign-off of 038d2f4, where up to twelve simulations shared eight cores, one run at 20 ps took 7.5 minutes.
