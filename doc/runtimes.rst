Run times
=========

The whole-circuit benches set the sign-off time. Each figure below is the wall time of one ngspice run, read from its run folder's file times, in the ``.ci/run`` of commit f7d9515 in a clean clone with an empty HOME on the 8-core development machine, where signoff ran eight simulations at a time and nothing else was running. Every whole-circuit run simulates the extracted core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Sum of runs
   * - sfdr (3.35 us, 64 held samples; 4 corners and 5 mismatch samples)
     - 9
     - 12.9 min
     - 112.5 min
   * - startup (1.4 us, two copies of the circuit)
     - 4
     - 14.6 min
     - 55.5 min
   * - track (two tones of 1.75 us)
     - 4
     - 12.2 min
     - 47.0 min
   * - offset (0.45 us, 20 mismatch samples)
     - 20
     - 2.0 min
     - 36.0 min
   * - settle
     - 4
     - 5.2 min
     - 19.9 min
   * - stress
     - 4
     - 4.6 min
     - 17.3 min
   * - func
     - 4
     - 3.8 min
     - 14.6 min
   * - ota, loop, noise, powerdown
     - 17
     - 2.5 min
     - 33.5 min

The spec check of ``signoff/hastyhold.toml`` took 2632 s, its fault (the loop bench at four corners) 123 s, and ``signoff/hh_core.toml`` with its DRC, LVS, extraction, core_ron at four corners and the layout fault about 5 minutes. The device tables, sizing, layout and pytest took about 1.5 minutes. The whole ``.ci/run`` took 3092 s (51.5 minutes), which misses the 30-minute aim. The sum of all runs is about 340 CPU minutes, so eight cores cannot bring it under 42 minutes whatever the order. The five sfdr mismatch samples alone are 63 CPU minutes, and the start-up bench simulates two copies of the circuit.

An earlier cut warmed every whole-circuit bench up for twelve cycles and ran the high tone of track with a 0.02 ns step. Its track runs took 21 minutes a corner and its sfdr runs 14.5 minutes. Starting from the settled common modes and the 0.05 ns step (``doc/note_bench_start.rst``) cut those to 12.2 and 12.9 minutes.

On a 2-core machine the same runs need about 170 minutes, beyond the 120-minute limit of CI, so the sign-off must get shorter before it moves to such a machine. The largest savings left are fewer simulated cycles in the start-up bench's cold copy and a shorter record for the mismatch samples of sfdr, which share the bench of the binding sfdr row.
