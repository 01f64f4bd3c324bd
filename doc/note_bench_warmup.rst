Bench warm-up
=============

The whole-circuit benches start with VCMFB initialised to VDD - 1.2 V, which is near its settled value at tt. At ss_cold the initialised circuit still started with its output common mode at 0.22 V, and it took about ten cycles to reach its settled 0.82 V. The held differential error moved by 2 mV over the first holds and by less than 20 uV from the tenth on. The readers had skipped only two holds, so the first samples of the SFDR record carried this start-up.

Every whole-circuit bench (func, settle, track, sfdr, offset) now runs ten more cycles before its record, and its reader skips the first 12 holds. The start-up bench, which powers the circuit from a supply ramp with no initialised node, settles within 1 LSB in 11 cycles at tt and 12 at ss_cold (schematic, ``signoff sim signoff/hastyhold.toml startup``), so 12 holds cover the initialised benches too.

A step of 0.5 V in 0.1 ns on the input also feeds about 0.1 mV through the open input switches into the held output. The benches had stepped their DC levels 0.45 ns after the CLK rise, which put that feedthrough at the instant the readers now take the held value. The levels now change 5 ns after the CLK rise, in track. A full-scale tone at 10 MHz moves the input by less than 16 mV in 0.5 ns, so its feedthrough is about 3 uV.
