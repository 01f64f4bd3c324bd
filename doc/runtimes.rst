Run times
=========

The whole-circuit benches set the sign-off time. Each figure below is the wall time of one ngspice run, read from its run folder's file times, in the ``.ci/run`` of commit d254911 in a clean clone with an empty HOME on the 8-core development machine. signoff ran eight simulations of ``signoff/hastyhold.toml`` at a time, and ``signoff/hh_core.toml`` ran beside it. Every whole-circuit run simulates the extracted core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Sum of runs
   * - sfdr (3.35 us, 64 held samples, trtol 1 and a 0.1 ns step cap; 4 corners and 5 mismatch samples)
     - 9
     - 5.3 min
     - 43.0 min
   * - model (block runs, then the sfdr deck's record)
     - 4
     - 6.7 min
     - 25.7 min
   * - startup (1.4 us, two copies of the circuit)
     - 4
     - 2.9 min
     - 10.6 min
   * - track (two tones of 1.75 us)
     - 4
     - 2.4 min
     - 9.5 min
   * - ota (six frozen holds, four of them 676 ns long; 4 corners and the fast, hot, low-supply crossing)
     - 5
     - 1.9 min
     - 8.3 min
   * - offset (0.45 us, 20 mismatch samples)
     - 20
     - 0.5 min
     - 8.0 min
   * - stress (0.02 ns step)
     - 4
     - 1.8 min
     - 7.0 min
   * - settle (0.05 ns step cap)
     - 4
     - 1.7 min
     - 6.5 min
   * - func
     - 4
     - 1.4 min
     - 5.2 min
   * - noise, loop, powerdown
     - 12
     - 0.5 min
     - 4.2 min
   * - core_ron (``signoff/hh_core.toml``, 0.1 ns step cap)
     - 4
     - 1.4 min
     - 5.2 min

The spec check of ``signoff/hastyhold.toml`` took 1025 s and its two faults 163 s. ``signoff/hh_core.toml`` took about 2 minutes beside it. The device tables, sizing, layout and pytest took about 1.5 minutes, and the datasheet a few seconds. The whole ``.ci/run`` took 1277 s (21.3 minutes), within the 30-minute aim. The runs sum to about 133 minutes.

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
   * - d254911
     - The settle bench caps its step at 0.05 ns instead of 0.02 ns, and core_ron at 0.1 ns instead of 20 ps. The ota bench now reads six frozen holds instead of two (the hold input range).
     - 21.3 min, with the model bench

The step caps halved the time of each long run with their figures unchanged. ``signoff sim`` at one corner read track 0.2353 dB against 0.2342 dB (ss_hot), func.err_mv 1.4406 against 1.4409 mV (ff_cold), ota.a0_db 75.567 against 75.558 dB (ss_hot), pm_hold 70.807 degrees against 70.807 (ss_hot) and startup 12 cycles against 12 (ss_cold). The spectrum was the exception: at a 0.25 ns cap its numerical floor rose by 2 dB, and with ngspice's default truncation-error control the floor at ss_cold was -97 dBc whatever the cap (``doc/note_model_agreement.rst``). The sfdr deck therefore runs with trtol 1, which costs a third more time than the default, so that the binding model_agreement row compares the model with the circuit rather than with the simulator.

The per-run times fell by more than the step caps explain. In the run of d6d1c6d one sfdr run took 11.7 minutes on average and the settle runs 7.3 minutes, against 4.6 and 1.8 minutes for the same decks run alone on this machine (``signoff sim``), so those runs were slowed two to four times, most likely by other load on the machine, which was not recorded. In the run of d254911 the sfdr runs took 4.8 minutes on average and the settle runs 1.6 minutes, close to their times alone. The earlier estimate that eight cores could not go under 39 minutes took those slowed times as CPU time, and it does not hold. The settle cap was checked at one corner (0.00307 mV at a 0.02 ns cap against 0.00301 mV at 0.05 ns, ss_hot, 56 s against 111 s alone), and core_ron's at two (its figures moved by 0.006 ohm or less at ss_hot and ff_cold, 52 s against 138 s and 113 s alone). The stress bench keeps its 0.02 ns step, because at a 0.05 ns cap its phase swing read 0.9 mV lower at ff_cold. The sfdr deck keeps its 0.1 ns cap: at 0.25 ns it read an SNDR 0.12 dB lower at ss_hot, which alone would have moved model_agreement at that corner from 1.89 to 2.01 dB.

The ``.ci/run`` of commit 839bb3e, whose circuits and benches are those of d254911, took 1012 s (16.9 minutes) with every figure equal, its spec check 864 s and its runs 109 minutes in all, so the time of one run varies by about a fifth on this machine.

On a 2-core machine the same 133 minutes of runs need about 70 minutes, within the 120-minute limit of CI but not within the 30-minute aim.
