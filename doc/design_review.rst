Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, each working concrete cases through it at the worst corner. A second reading of the plan added cases R1 to R3. Every case below held for the plan, and the plan was changed as the table says. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR1
     - At ss, -40 C, 1.62 V an nfet_01v8 with its source at 0.81 V has a threshold of 0.91 V and a pfet_01v8 at 1.0 V has 1.08 V, so a transmission gate at the output level is open between about 0.83 and 1.04 V and the flip switch would leave the hold loop open.
     - serious
     - The flip switches are bootstrapped (four hh_bootsw), the outputs are never shorted, the CMFB switches are low-threshold, and the OTA has a PMOS input pair so that VCMX sits low enough for plain NMOS bottom-plate switches.
     - ``benches/ron.sp`` at ss_cold prints every switch's on-resistance over its range. Rows function, settle and sfdr at ss_cold.
   * - DR2
     - A telescopic first stage with a fixed tail and fixed loads has an undefined output common mode, and driving it from the non-inverting SC CMFB would close the common-mode loop with positive feedback.
     - serious
     - VCMFB sets the second-stage PMOS current sources. The first stage has its own continuous-time common-mode loop to VCMO1. OUTP falls when XP rises.
     - The loop bench breaks the output common-mode loop at the OTA outputs and prints its phase margin as loop.pm_cm_deg. The first-stage loop is not probed in that bench yet (listed in ``signoff/pending``).
   * - DR3
     - With the clocks frozen in hold, XP, XN, VCMFB and the CMFB sense nodes have no DC path, so an AC or noise analysis would describe a mis-biased amplifier.
     - serious
     - The frozen-hold bench runs a transient into a 100 ns hold, ties the floating nodes to the voltages that the transient left, and compares operating point with transient. A difference over 10 mV voids the run. The plan's 1 Gohm paths were too weak against the leakage of the low-threshold CMFB switches, so each node is held by a source behind a 1e9 H inductor, which is exact at DC and open above 1 Hz.
     - loop and noise benches. ``tests/test_frozen.py`` checks the comparison with a passing, a failing and a garbled case.
   * - DR4
     - The paper's noise equations with G = 1 read the OTA noise about 2/beta^2 low, so a Miller capacitor sized by them misses the 200 uV row.
     - serious
     - The sizing gates on 2kT/(beta Cs) + 2kT gamma (1 + eta)/(beta Cc) against 200 uV. The paper's eq. (18) is kept and tested as published.
     - noise row at every corner at 85 C. pytest case of the integrated-noise function.
   * - DR5
     - The hold window is 23.0 ns, and a two-pole loop at 60 degrees needs 9.5 time constants to reach 0.49 mV, which a beta x GBW of 60 MHz cannot give.
     - serious
     - beta x GBW of 80 MHz or more with 63 degrees or more at the slowest corner.
     - settle row at every corner. pytest case of the sizing tool's settling estimate.
   * - DR6
     - In hold the summing-node common mode moves by beta (VOCM - 0.9 V), up to 72 mV, which takes the tail out of saturation at ss, -40 C.
     - moderate
     - VCMX comes from a replica of the input stage for the hold phase.
     - The func bench prints the hold-phase common mode of XP and XN (func.xcm_hold_v) at every corner.
   * - DR7
     - The sampled noise is kT(Cs + Cp) frozen when PH1E falls, so a fixed 2kT/(1 pF) reads it low.
     - moderate
     - Cs is 1.2 pF a side. The noise bench takes Cs from the netlist and beta from an AC run of the frozen hold at each corner.
     - noise row at 85 C, which reaches the ff corner with its low capacitance.
   * - DR8
     - Over the legal range of process and temperature the nulling resistor's product with gm2 moves from 0.74 to 1.37 of typical, costing about 8 degrees of margin.
     - moderate
     - Mnull is a triode MOS biased from the second-stage mirror, so Rz tracks 1/gm2.
     - The crossing run before the corners close, loop bench included (still to be run).
   * - DR9
     - About 49 whole-circuit transients at several CPU minutes each put CI near its 30-minute aim.
     - moderate
     - Benches start from initialised nodes, and the model-moving fault is aimed at the cheap OTA gain row.
     - The recorded time of one sfdr run at ss_cold and of the whole CI run, in ``doc/runtimes.rst``.
   * - R1
     - PD reached only the bias and the clock generator, so after power-down VCMFB floated at its running value and the Miller capacitors held the second-stage gates up: the output stage kept most of its current, and no bench measured current with PD high.
     - serious
     - PD and PDB go to hh_ota and hh_cmfb, which pull VCMFB to VDD and the second-stage NMOS gates to VSS.
     - The powerdown bench runs the circuit, raises PD and limits the supply current (row powerdown_current).
   * - R2
     - A start-up bench that compares each held value with the run's own final value passes a circuit whose outputs stay stuck at a rail.
     - serious
     - The start-up bench applies a non-zero input, compares each held value with what the initialised circuit gives for that input, and requires the output common mode to reach VOCM.
     - The startup bench, not built yet (listed in ``signoff/pending``).
   * - R3
     - In an AC or noise analysis the bootstrap capacitors are open, so a closed flip switch's gate falls to a DC level that may turn it off, and the phase margin is read on a loop that feedback reaches only through stray capacitance.
     - serious
     - The frozen-hold benches also hold the gate and bootstrap-capacitor nodes of every closed bootstrapped switch at their transient voltages, include them and AP, AN in the 10 mV comparison, and print the flip switches' on-resistance.
     - loop and noise benches.
