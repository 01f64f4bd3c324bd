Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, each working concrete cases through it at the worst corner. A second reading of the plan added cases R1 to R3. Every case below held for the plan, and the plan was changed as the table says. No limit was eased.

The first whole circuit (every block as schematic transistors) was then reviewed by reading its netlists, benches and readers and by short single-bench runs. Its cases are C1 to C9 at the end of the table, each with the fix and the test or row that now covers it.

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
     - ``benches/core_ron.sp`` (in ``signoff/hh_core.toml``, on the extracted core) prints the input, flip, bottom-plate and common-mode switches' on-resistance over their ranges, and ``benches/ron.sp`` the CMFB switches. Rows function, settle and sfdr at ss_cold.
   * - DR2
     - A telescopic first stage with a fixed tail and fixed loads has an undefined output common mode, and driving it from the non-inverting SC CMFB would close the common-mode loop with positive feedback.
     - serious
     - VCMFB sets the second-stage PMOS current sources. The first stage has its own continuous-time common-mode loop to VCMO1. OUTP falls when XP rises.
     - The loop bench breaks the output common-mode loop at the OTA outputs and the first-stage loop at the first-stage outputs, and loop.pm_cm_deg is the worse of the two (case C5).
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
     - The startup bench (benches/startup.sp) and row startup: a cold copy ramped from zero supply with PD high, held to within 1 LSB of an initialised copy and its common mode within 10 mV.
   * - R3
     - In an AC or noise analysis the bootstrap capacitors are open, so a closed flip switch's gate falls to a DC level that may turn it off, and the phase margin is read on a loop that feedback reaches only through stray capacitance.
     - serious
     - The frozen-hold benches also hold the gate and bootstrap-capacitor nodes of every closed bootstrapped switch at their transient voltages, include them and AP, AN in the 10 mV comparison, and print the flip switches' on-resistance.
     - loop and noise benches.
   * - C1
     - The flip switches opened as soon as PH2 fell, 0.09 to 0.24 ns after the CLK rise, so a next stage that samples up to 0.36 ns after its own clock edge saw the held output already moving (5.8 mV at 0.3 ns at tt). Every reader took the held value at the CLK rise, just before the movement.
     - serious
     - hh_clkgen holds PH2 until a delayed copy of CLK has risen too (five inverters at L = 0.3 um into a series NMOS of the PH2 gate), so PH2 falls 0.58 ns or more after the CLK rise, and the PH1 side of the non-overlap was slowed to keep 0.3 ns at ff. Every reader takes each held value 0.5 ns after the CLK rise. The benches' input steps moved into mid-track, 5 ns after the rise, because a 0.5 V step in 0.1 ns at the read instant fed 0.1 mV through the open input switches.
     - Rows hold_end (func.hold_end_mv, at most 0.1 mV), ph2_after_clock (at least 0.5 ns), nonoverlap_rise, nonoverlap_fall (at least 0.3 ns) and ph1e_lead (at least 0.2 ns) at every corner, from the func bench with the real phase loads. ``tests/test_measure.py`` checks the read instant, the hold-end change and the phase edges, early edges reading negative.
   * - C2
     - ota.sp read the gain with the inputs at VCMX, zero output and an ideal CMFB. In hold the summing nodes sit 70 to 90 mV lower and the output swings 0.25 V a side, where A0 was 69.6 dB at ss_hot and 66.0 dB at ff, 85 C, 1.62 V with Mload 30 mV into triode.
     - serious
     - VBPC and VBNC come from device replicas instead of resistor drops: VBPC from one input-pair finger and an lvt cascode replica, so the input pair keeps its drain-source voltage at the hold common mode whatever the resistor corner, and VBNC from an lvt diode. The ota bench now freezes the whole circuit in hold, with hh_cmfb and the flip-around network in place, holding +0.5 V and then -0.5 V, and reads the lower low-frequency gain from the summing nodes to the output. The gain is 73.5 dB or more at the four corners and at the four crossings of ``doc/crossings.rst``. Over the hold input range the input pair left saturation 0.1 V below the settled common mode (63.2 dB at ss_cold), so its well moved to VDD and VBPC is now referred to VCMO1 (``doc/note_cascode_bias.rst``). The bench also moves the input common mode by 0.1 V/beta each way and reads the gain there.
     - Row ota_gain at every corner, and the project's own row ota_gain_fast_hot_low_supply at ff_cold with temp 85 C and 1.62 V. The project's own rows ota_gain_input_range (every corner) and ota_gain_input_range_fast_hot_low_supply hold the lowest gain over the range. ``tests/test_frozen.py`` checks that the lower polarity and the lowest of the range are taken in every order, and that a shift that missed the summing nodes voids the run.
   * - C3
     - At ff_cold the flip switch's bootstrap bottom plate was lifted through Mclamp before Mtop joined the top plate to the gate, so Mtop, Mcharge and Mpullup saw 2.27 V and Mstart 2.22 V at every turn-on.
     - serious
     - Mclamp is gone. Mkeep holds the bottom plate at VSS through the node release until Msense sees the gate up, and only then does Minput carry the bottom plate to IN. Mtop is narrower (5 um) to limit the dip, and Mprotect and Moff are resized so guard falls no faster than the gate. The cell has 13 transistors and one MIM.
     - Row bootstrap_stress (stress.vmax_v, at most 2.08 V) at every corner, from a whole-circuit run at full scale that reads every device's gate-source, gate-drain, drain-source and off-state gate-bulk voltage. ``tests/test_stress.py`` checks the reader, and its device table against the netlist.
   * - C4
     - VCMX had about 24 kohm of source resistance against 2 x 1.47 pF of summing node, so the hold common mode took 9 to 16 cycles to settle, and the frozen-hold benches froze it unsettled and compared it with the same unsettled transient.
     - serious
     - VCMX is driven by a unity-gain buffer from the replica (low-threshold PMOS pair, 150 uA tail, 2 pF MIM), switched off by PD. The summing nodes reach VCMX within 0.05 mV at the end of every track phase from the third on. The frozen-hold benches start from an operating point taken in hold and void a run whose hold common mode moved more than 1 mV between its last two holds. Every whole-circuit bench also starts from the settled common modes (``benches/initial.spice``), because from a fixed VCMFB the output common mode needed about ten cycles at ss_cold.
     - loop, noise and ota benches (xcm_drift_mv, with xcm_frozen_v printed beside func's xcm_hold_v). ``tests/test_frozen.py`` has a settled and a drifting hold common mode.
   * - C5
     - pm_cm read only the output common-mode loop. The first-stage loop, broken at its load bias, read a loop gain of -5.9 because the summing-node common mode closes a second path there.
     - serious
     - hh_ota brings the first-stage outputs (FP, FN) and the Mdrive and Msense gates (GATEP, GATEN) out as separate ports, tied in hastyhold. The loop bench breaks the first-stage loop there with an in-phase probe. It reads 246 to 1147 at 1 kHz and 97 to 103 degrees.
     - Row pm_cm, now the worst of the first-stage and output common-mode loops, each printed. ``tests/test_frozen.py`` checks the worst of two unequal margins in both orders.
   * - C6
     - The settle reader compared each stretched hold only with its own later value, so a stuck output gave err_mv = 0.
     - serious
     - The settle bench records the input, and the reader requires each stretched hold to end on its sample, with its sign, within the function limit of 5 mV.
     - ``tests/test_measure.py``: a stuck, a sign-reversed and a 6 mV-off stretched hold each fail, and the worst of two stretched holds is taken in both orders.
   * - C7
     - The readers' tests passed with dev_db in 10 log10 or without abs, the first or best stretched hold, the first spur instead of the largest, and max instead of min of the common-mode margins. func accepted a record cut after 3 samples.
     - moderate
     - Known answers and unequal pairs in both orders for each worst that a reader picks. func requires its 16 samples.
     - ``tests/test_measure.py`` (dev_db at 6.02 dB both ways, the larger of two unequal spurs in both orders, the worse stretched hold in both orders, func's sample count).
   * - C8
     - Mrzsink was in triode at ss_cold (Vds 118 mV, vdsat 149 mV), so it carried 35 uA instead of 40 uA and Rz stopped tracking 1/gm2.
     - moderate
     - Mrzsink is 64/1 and fed from its own 16/1 diode at 10 uA, with Mrzsinklevel holding that diode's drain near Mrzsink's. Rz gm2 now spans 1.29 to 1.73 over the corners.
     - Row pm_hold at every corner and at the crossings (``doc/crossings.rst``).
   * - C9
     - The README did not say where the tools and the PDK come from, had no pin table, understated the sign-off time and called a project row the specification's. This table cited a test file that no longer exists.
     - minor
     - README sections on pins with their levels, tools and PDK, and the sign-off's time and results. Project rows are named as the project's own in the results table. The citation names ``tests/test_frozen.py``.
     - Read at the next review.
