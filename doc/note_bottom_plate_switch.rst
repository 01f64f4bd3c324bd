Bottom-plate switch
===================

Mbottom shorts XP to XN while PH1E is high, and Mcm_p and Mcm_n hold both summing nodes at VCMX. The differential input current of the tracking phase flows through Mbottom, so its resistance adds to the tracking pole. The plan budgets 30 ohm or less at every corner over VCMX +/- 0.1 V. Mbottom is a standard nfet_01v8 of 74.4 um in 12 fingers of 6.2 um at L = 0.15 um. It reads 29.4 ohm at ss_hot on the extracted core, and the project's row core_bottom_ron in ``signoff/hh_core.toml`` holds it to 30 ohm at every corner. The 13-finger switch below meets the budget with more room, but it takes the transistors' second harmonic far below what the model can follow, so row model_agreement fails (see below), and it is not drawn.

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

The func figures come from ``signoff sim signoff/hastyhold.toml func`` on the extracted core with Mbottom at 72 um. The summing nodes in track match VCMX within 0.03 mV at every corner.

``benches/core_ron.sp`` used to sweep 0.35, 0.45 and 0.55 V at every corner. That range reads the ss corners up to 0.18 V above any level where the switch conducts in the circuit, and the 41.1 ohm that it gave at ss_hot was read at 0.55 V. The bench now instantiates hh_bias (its schematic netlist) with the 20 uA reference and PD low, and drives each probe's VCMX through a follower at the bias output plus -0.1, 0 or +0.1 V.

Widths tried
------------

Each figure below is ``ron_bottom_max`` of ``signoff sim signoff/hh_core.toml core_ron --corner CORNER`` on the extracted core. It reads the differential drop across Mbottom, with the two Mcm in series beside it, for 100 uA.

.. list-table::
   :header-rows: 1

   * - Mbottom
     - Sweep
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 72 um, 12 x 6 um
     - 0.35 to 0.55 V (sign-off of 038d2f4)
     - 19.1 ohm
     - 41.1 ohm
     - 37.1 ohm
     - 8.9 ohm
   * - 72 um, 12 x 6 um
     - VCMX +/- 0.1 V
     - 17.9 ohm
     - 30.5 ohm
     - 18.0 ohm
     - 9.1 ohm
   * - 79.04 um, 13 x 6.08 um
     - VCMX +/- 0.1 V
     - 16.3 ohm
     - 27.8 ohm
     - 16.4 ohm
     - 8.2 ohm
   * - 74.4 um, 12 x 6.2 um (drawn)
     - VCMX +/- 0.1 V
     - 17.3 ohm
     - 29.4 ohm
     - 17.4 ohm
     - 8.6 ohm

Mbottom was first drawn at 48 um, which gave 36 ohm at VCMX = 0.45 V at ss, -40 C (schematic), and was then widened to 72 um in 12 fingers. At the real level the 72 um switch misses the budget only at ss_hot, by 0.5 ohm, so a standard device about 10 % wider is enough. A low-threshold device was not tried, because the standard one keeps the PH1E load, the summing-node capacitance and the channel charge that Ccancel_p and Ccancel_n were tuned against within 10 % of where they were.

The 79.04 um switch (13 fingers of 6.08 um, sized by ``make size`` for 26.0 ohm from the ss 85 C table) was drawn, passed DRC and LVS, and ran the benches below. Its schematic reads 29.4 ohm at ss_hot (``--schematic``), because the schematic's nrd and nrs add series resistance that the C-only extraction leaves out. A layout at 78 um (13 x 6 um) passed DRC and LVS and was not simulated. A 14-finger switch of 78.96 um (14 x 5.64 um), also DRC and LVS clean, was run only through the model bench and was not kept. The 79.04 um switch, with the row core_bottom_ron (max 30 ohm on ``core_ron.ron_bottom_max``) that it meets, is commit 4e7ac39.

The drawn switch keeps 12 fingers and widens each to 6.2 um, so XP keeps the extra outer stripe and the summing-node asymmetry that the model follows. Once the model carried the static third-order error of the held levels (``doc/note_model.rst``), ``signoff sim signoff/hastyhold.toml model --corner ss_hot --samples 0`` read 1.68 dB against 1.69 dB for the 72 um switch (transistors 100.18 dB, model 101.86 dB, r_bottom 27.2 ohm, wiring 101.33 fF on XP and 99.71 fF on XN), and func at ss_cold read ph1e_lead 0.498 ns against 0.499 ns. The sizing seed of 27.63 ohm gives 74.28 um from the ss 85 C table, within 0.2 % of the drawn width.

Symmetry of the summing nodes
-----------------------------

With an even number of fingers both outer diffusion stripes of Mbottom belong to the same net. At 12 fingers XP has seven stripes and XN six, so XP carries 1.74 um2 more junction area (13.62 against 11.88 um2 in the extraction) on top of the wiring difference. With 13 fingers XP and XN each get seven stripes and one outer stripe. In the C-only extraction the wiring on XP and XN reads 101.36 and 101.05 fF at 13 fingers, against 100.75 and 99.19 fF at 12, so the wiring difference falls from 1.56 to 0.31 fF. The 14-finger switch reads 102.07 and 100.60 fF (1.47 fF) with 1.64 um2 more junction on XP. The cross capacitances to the other side's bottom plate (6.3 fF from XP to AN, 7.1 fF from XN to AP) are set by the array and did not change.

Effect on the whole circuit
---------------------------

Each figure is one ``signoff sim signoff/hastyhold.toml BENCH --corner CORNER --samples 0`` on the extracted core. The columns are Mbottom at 72 um in 12 fingers and at 79.04 um in 13 fingers, with the same benches.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - 72 um
     - 79.04 um
   * - func, tt
     - err_mv, pwr_mw, lead_ns
     - 1.061 mV, 6.207 mW, 0.3367
     - 0.959 mV, 6.208 mW, 0.3333
   * - func, ss_hot
     - err_mv, lead_ns, gap_rise_ns, gap_fall_ns
     - 0.713 mV, 0.4903, 0.6780, 0.8792
     - 0.900 mV, 0.4860, 0.6809, 0.8788
   * - func, ss_cold
     - err_mv, lead_ns, gap_rise_ns, gap_fall_ns
     - 0.740 mV, 0.4994, 0.7117, 0.8721
     - 0.883 mV, 0.4960, 0.7156, 0.8721
   * - func, ff_cold
     - err_mv, lead_ns, gap_rise_ns, gap_fall_ns
     - 1.441 mV, 0.2444, 0.3532, 0.4520
     - 1.056 mV, 0.2422, 0.3558, 0.4520
   * - func, ff_cold
     - hold_end_mv, hold common mode of XP
     - 0.0048 mV, 0.538 V
     - 0.0043 mV, 0.532 V
   * - track, ss_hot
     - dev_db
     - 0.235 dB
     - 0.231 dB
   * - settle, ss_hot
     - err_mv
     - 0.0031 mV
     - 0.0011 mV
   * - noise, ff_cold at 85 C
     - vn_uv, beta
     - 193.2 uV, 0.776
     - 193.8 uV, 0.772
   * - stress, ff_cold
     - vmax_v, phase_swing_v
     - 2.04 V, 2.06 V (sign-off of 038d2f4)
     - 2.036 V, 2.058 V
   * - loop, ss_hot
     - pm_dm_deg, pm_cm_deg
     - not run
     - 70.6 deg, 102.6 deg
   * - model, ss_hot
     - sfdr_transistor_dbc, sndr_transistor_db
     - 102.6 dBc, 101.21 dB
     - 109.4 dBc, 108.94 dB
   * - model, ss_hot
     - sndr_model_db, sndr_err_db (limit 2)
     - 103.10 dB, 1.89 dB
     - 116.73 dB, 7.79 dB

At the crossings (``signoff sim signoff/crossings/hastyhold.toml func``, 79.04 um) VCMX in track reads 0.384 V at ff_hot_low_rclow, 0.401 V at ff_hot_low_rchigh, 0.351 V at ss_hot_rclow and 0.481 V at ff_cold_rchigh. The lead runs from 0.242 ns (ff_cold_rchigh) to 0.485 ns (ss_hot_rclow), the non-overlap from 0.356 to 0.879 ns, and err_mv reaches 1.23 mV (ss_hot_rclow). core_ron has no crossing corners, so the switch was not read at those levels.

The 7 um of extra gate add roughly 10 fF to PH1E, so PH1E falls 2 to 4 ps later and the lead shrinks by that much. The extra channel charge lowers the hold common mode of the summing nodes by 3 mV at ss_cold and 6 mV at ff_cold. The feedback factor falls by 0.4 %, which costs 0.6 uV of noise.

Model agreement
---------------

The symmetric switch misses row model_agreement at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, 72 um (sign-off of 038d2f4)
     - Model, 72 um
     - Transistors, 79.04 um
     - Model, 79.04 um
     - Difference, 79.04 um
   * - tt
     - 97.68 dB
     - 97.85 dB
     - 113.97 dB
     - 116.47 dB
     - 2.50 dB
   * - ss_hot
     - 101.21 dB
     - 103.10 dB
     - 108.94 dB
     - 116.73 dB
     - 7.79 dB
   * - ss_cold
     - 100.50 dB
     - 99.84 dB
     - 110.81 dB
     - 119.00 dB
     - 8.19 dB
   * - ff_cold
     - 95.02 dB
     - 95.59 dB
     - 110.81 dB
     - 112.88 dB
     - 2.07 dB

In the transistors' 64-sample record at ss_hot the second harmonic (1.875 MHz) fell from -102.6 to -122.4 dBc, and the third harmonic (7.1875 MHz) at -109.4 dBc now sets the SNDR. The model follows the second harmonic (-122.7 dBc), because its common-mode conversion comes from the frozen hold of the same core (``cm_to_dm`` fell from 0.0031 to 0.00031). Its third harmonic is 0.56 uV against the transistors' 1.52 uV, which is the shortfall recorded in ``doc/note_model_agreement.rst``, so the model reads 116.73 dB against 108.94 dB. The 14-finger switch, whose asymmetry is 6 % below that of the 72 um switch, reads 101.56 dB on the transistors and 103.75 dB in the model, 2.20 dB apart, and misses the row too. At 72 um the same bench reads 1.89 dB.

Fitting the held levels of the model's sequence deck at ss_hot with a cubic, after a term for the previous held value, gives a static third-order error of about 0.6 uV that the model leaves out. Added to the model it raises its third harmonic and takes the ss_hot difference to 2.2 dB with the 13-finger switch (1.6 dB at 72 um). That was tried on the run folders only and is not in the model. The rest of the third harmonic does not show in the static levels of the sequence deck, so it needs a moving input, and no block deck reads it yet. At ff_cold the transistors' third harmonic is 0.82 uV against the model's 0.08 uV. Until the model carries that third harmonic, a wider or more symmetric Mbottom leaves row model_agreement unmet, so Mbottom stays at 72 um in 12 fingers.

Sizing estimate
---------------

The sizing tool used to estimate the slow-corner resistance as the typical table's value at a 1.62 V gate drive times 1.35, with the source at 0.45 V, and read 27.6 ohm for 72 um. It now reads the ss 85 C table (``build/dsr/lut_ss85.npz``, built by ``make lut``) with the source at ``vcmx_slow + vcmx_span`` = 0.47 V, and reads 28.5 ohm for 72 um against the bench's 30.5 ohm. The seeded target of 28.55 ohm keeps the drawn 72 um. A target of 26.0 ohm sets 79.04 um, for which the bench reads 27.8 ohm, 7 % above the estimate. That gap was not split up further. The table holds one 5 um finger, against 12 or 13 fingers of about 6 um in the core.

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

Not run
-------

The sfdr, startup, offset, ota and powerdown benches were not run with either switch, the loop bench was not run with the 72 um switch, and the ota, loop and stress benches were not run at the crossings.
