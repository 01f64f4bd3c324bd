Run times
=========

The whole-circuit benches set the sign-off time. Each figure below is the wall time of one ngspice run, read from its run folder's file times, in the ``.ci/run`` of commit d6d1c6d in a clean clone with an empty HOME on the 8-core development machine. signoff ran eight simulations of ``signoff/hastyhold.toml`` at a time, and ``signoff/hh_core.toml`` ran beside it, so up to twelve simulations shared the eight cores. Every whole-circuit run simulates the extracted core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Sum of runs
   * - sfdr (3.35 us, 64 held samples, trtol 1 and a 0.1 ns step cap; 4 corners and 5 mismatch samples)
     - 9
     - 12.5 min
     - 105.3 min
   * - model (block runs of about 3 minutes, then the sfdr deck's record)
     - 4
     - 16.2 min
     - 61.9 min
   * - track (two tones of 1.75 us)
     - 4
     - 7.5 min
     - 29.3 min
   * - settle (0.02 ns step)
     - 4
     - 7.4 min
     - 29.0 min
   * - startup (1.4 us, two copies of the circuit)
     - 4
     - 7.3 min
     - 28.2 min
   * - stress (0.02 ns step)
     - 4
     - 5.1 min
     - 19.7 min
   * - offset (0.45 us, 20 mismatch samples)
     - 20
     - 1.1 min
     - 17.5 min
   * - func
     - 4
     - 3.1 min
     - 10.4 min
   * - ota, loop, noise, powerdown
     - 17
     - 1.2 min
     - 15.5 min
   * - core_ron (``signoff/hh_core.toml``)
     - 4
     - 7.5 min
     - 28.1 min

The spec check of ``signoff/hastyhold.toml`` took 2623 s and its two faults 78 s. ``signoff/hh_core.toml`` took about 8 minutes beside it. The device tables, sizing, layout and pytest took about 1.5 minutes, and the datasheet a few seconds. The whole ``.ci/run`` took 2778 s (46.3 minutes), which misses the 30-minute aim. The runs sum to about 345 CPU minutes, so eight cores cannot bring it under 43 minutes whatever the order.

Attempts to shorten it
----------------------

.. list-table::
   :header-rows: 1

   * - Commit
     - Change
     - Whole ``.ci/run``
   * - f7d9515
     - Benches start from the settled common modes (``doc/note_bench_start.rst``) instead of a twelve-cycle warm-up, and the high tone of track uses a 0.05 ns step instead of 0.02 ns.
     - 51.5 min, without the model bench
   * - d6d1c6d
     - The long transients cap their step at 0.25 ns instead of 0.05 ns, the spectrum at 0.1 ns with trtol 1, and the two configurations are signed off side by side. The model bench (4 runs) was added.
     - 46.3 min, with the model bench
   * - 038d2f4
     - The longest benches are listed first, so that they start first.
     - 41.6 min, with the model bench

The step caps halved the time of each long run with their figures unchanged. ``signoff sim`` at one corner read track 0.2353 dB against 0.2342 dB (ss_hot), func.err_mv 1.4406 against 1.4409 mV (ff_cold), ota.a0_db 75.567 against 75.558 dB (ss_hot), pm_hold 70.807 degrees against 70.807 (ss_hot) and startup 12 cycles against 12 (ss_cold). The spectrum was the exception: at a 0.25 ns cap its numerical floor rose by 2 dB, and with ngspice's default truncation-error control the floor at ss_cold was -97 dBc whatever the cap (``doc/note_model_agreement.rst``). The sfdr deck therefore runs with trtol 1, which costs a third more time than the default, so that the binding model_agreement row compares the model with the circuit rather than with the simulator.

The largest part left is the 64-sample records of sfdr and of the model bench, 140 CPU minutes between them. The mismatch samples of sfdr and the offset samples are fixed by the specification. On a 2-core machine the same runs need about 170 minutes, beyond the 120-minute limit of CI, so the sign-off must get shorter before it moves to such a machine.

The ``.ci/run`` of commit 038d2f4, with the longest benches listed first, took 2496 s (41.6 minutes). Its spec check took 2341 s, its runs summed to 282 CPU minutes for ``signoff/hastyhold.toml`` and 25 for ``signoff/hh_core.toml``, and every figure equalled that of d6d1c6d. It misses the 30-minute aim too, which stays on the pending list as ci_time.
