Bench start state
=================

The whole-circuit benches started with VCMFB initialised to VDD - 1.2 V, which is near its settled value at tt. At ss_cold that start left the output common mode at 0.22 V, and the circuit took about ten cycles to reach its settled 0.82 V. The held differential error moved by 2 mV over the first holds and by less than 20 uV from the tenth on. The readers skipped only two holds, so the first samples of the SFDR record carried this start-up.

A first repair ran ten more cycles ahead of every record and skipped 12 holds. It made the sign-off about 40 % longer, and track alone took 21 minutes a corner. Every whole-circuit bench now includes ``benches/initial.spice`` instead, which starts the circuit from its settled common modes: for the operating point, bench-only sources hold XP and XN at VCMX and hold VCMFB at VCMB - VOCM below the output common mode, the charge that the CMFB capacitors share once that loop has settled. Each acts through 1 ohm and a 1e9 H inductor, so the transient runs free. At ss_cold the reference copy of the start-up bench (``signoff sim signoff/hastyhold.toml startup --corner ss_cold``, schematic) then holds within 25 uV of its settled error at the first hold and within 2 uV from the second, with its common mode settled from the second hold. The readers therefore skip two holds again.

The start-up bench itself starts its cold copy from a supply ramp with no initialised node. It settles within 1 LSB in 11 cycles at tt and ff_cold and 12 at ss_cold.

A step of 0.5 V in 0.1 ns on the input also feeds about 0.1 mV through the open input switches into the held output. The benches had stepped their DC levels 0.45 ns after the CLK rise, which put that feedthrough at the instant the readers now take the held value. The levels now change 5 ns after the CLK rise, in track. A full-scale tone at 10 MHz moves the input by less than 16 mV in 0.5 ns, so its feedthrough is about 3 uV.

The high tone of the track bench runs with a 0.05 ns step, not 0.02 ns. At tt both steps give dev_db = 0.1396 dB (schematic, ``signoff sim signoff/hastyhold.toml track --corner tt``).
