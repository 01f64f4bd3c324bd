Bootstrapped switch terminal stress
===================================

hh_bootsw charges Cboot to VDD while the switch is off and then places it between IN and the switch gate. The devices on the top plate and the gate node carry IN + VDD on one terminal, so the turn-on order decides what each device sees. The 1.8 V devices are held to the highest supply plus 0.1 V (2.08 V) from gate to source, gate to drain and drain to source, and from gate to bulk while the channel is off.

Cause
-----

In the first cut, Mclamp joined the bottom plate to IN as soon as ON rose, before Mtop had joined the top plate to the gate. The top plate then rose to VDD plus the bottom plate voltage while the gate was still at VSS. At ff, -40 C, 1.98 V the bottom plate lifted 0.27 V ahead of the gate, and Mcharge, Mtop and Mpullup saw 2.27 V at every turn-on of the flip switches. The bottom plate still dipped to -0.26 V once Mtop opened, so Mstart saw 2.20 V from gate to source. At turn-off, Moff pulled guard to VSS faster than the gate fell, so Mprotect saw 2.05 V from drain to source at ss, 85 C.

Fix
---

The bottom plate now stays at VSS until the gate is up, and only then moves to IN through Minput:

- Mclamp is removed.
- Mkeep (16 um) holds the bottom plate at VSS from its gate, the node release. Mpreset charges release to VDD - Vt from ONB while the switch is off. Msense discharges release once guard follows the gate above a threshold, and Minput then carries the bottom plate to IN.
- Mtop is 5 um (was 8 um), which limits the current that Mkeep sinks while the gate charges, so the bottom plate dips to -44 mV at ff, -40 C.
- Mprotect is 8 um (was 4 um) and Moff 2 um (was 4 um), so guard falls no faster than the gate at turn-off.

Release is driven by an NMOS source follower, not a PMOS on ON, because a floating node at VDD is pushed above VDD by the ON edge and brings Mkeep and Msense over the limit. Mdischarge stays on ONB, because the bottom plate must reach VSS at turn-off before the gate falls far, or Mtop and Mcharge see IN + VDD again. The cell has 13 transistors and the one MIM, two transistors more than before. Mswitch and Cboot keep their sizes.

Results
-------

Every figure below is from the schematic (xschem netlists with the estimated wire loads, no layout). Stress comes from ``signoff sim signoff/hastyhold.toml stress --corner CORNER``, which reads 10 cycles of alternating +/-0.5 V differential steps after a 2-cycle start. The ff row at 85 C ran with ``--at temp=85 --at vdd=1.62 --corner ff_cold``. vmax_v is the largest of the four voltages, and the junction column is the largest forward bias of any drain or source junction.

.. list-table::
   :header-rows: 1

   * - Corner
     - vmax_v before
     - Worst device before
     - vmax_v after
     - Worst device after
     - Junction before / after
   * - tt
     - 2.053 V
     - flip_p Mcharge, gate-drain
     - 1.852 V
     - input_p Mdischarge, gate-source
     - 0.43 / 0.32 V
   * - ss_hot
     - 2.055 V
     - flip_p Mprotect, drain-source
     - 1.885 V
     - flip_p Mprotect, drain-source
     - 0.40 / 0.29 V
   * - ss_cold
     - 2.027 V
     - input_n Mprotect, drain-source
     - 1.892 V
     - input_n Mprotect, drain-source
     - 0.31 / 0.25 V
   * - ff_cold
     - 2.272 V
     - flip_p Mcharge, gate-drain
     - 2.035 V
     - input_n Moff, gate-drain
     - 0.47 / 0.36 V
   * - ff, 85 C, 1.62 V
     - 1.970 V
     - flip_p Mprotect, drain-source
     - 1.775 V
     - flip_p Mprotect, drain-source
     - 0.42 / 0.32 V

At ff_cold the largest figure after the fix is set by ONB itself, which the clock generator drives 55 mV above VDD for a moment at each edge. Moff and Mdischarge see that overshoot against VSS. The largest junction forward bias is the Mcharge source (VDD) against its well, the top plate, which Moff drags to 1.62 V through Mtop at turn-off (1.51 V before). The bottom plate now dips to -44 mV at ff, -40 C, against -0.26 V before.

The switch on-resistance from ``benches/ron.sp`` (which then still held the bootstrapped switches; they are read by ``benches/core_ron.sp`` on the drawn core now) is the same or slightly lower, because the bottom plate no longer loses charge through Mclamp (``signoff sim signoff/hastyhold.toml ron --corner CORNER``, worst over each switch's range):

=========  ======================  ======================
Corner     Input switch            Flip switch
=========  ======================  ======================
ss_hot     34.4 ohm, now 34.0 ohm  33.9 ohm, now 33.6 ohm
ss_cold    25.9 ohm, now 25.3 ohm  25.5 ohm, now 25.0 ohm
=========  ======================  ======================

``signoff sim signoff/hastyhold.toml func --corner tt`` reads func.err_mv = 0.520 mV, against 0.52 mV in the README before the change. The function bench also ran with the new cell at ff_cold (0.675 mV) and ss_cold (0.547 mV), which checks that the slower turn-on and turn-off leave the held samples within the 5 mV limit.

Turn-on is slower, because the bottom plate waits for the gate. A deck of the cell alone, not kept in the tree (ON and ONB edges of 80 ps through 50 ohm, 1 pF on OUT, IN at 0.65 V and 1.24 V against OUT at the other level), gave these times from the ON edge:

========================================  ==============  ==============
Time                                      before          after
========================================  ==============  ==============
Gate to IN + 1.5 V, ff, -40 C, 1.98 V     0.23-0.24 ns    0.32-0.33 ns
Gate to IN + 1.2 V, ss, -40 C, 1.62 V     0.43-0.48 ns    0.56-0.77 ns
Gate to 0.3 V over IN or OUT, ff          0.08-0.10 ns    0.13-0.15 ns
Gate to 0.3 V over IN or OUT, ss          0.11-0.13 ns    0.20-0.21 ns
========================================  ==============  ==============

Turn-off stays inside the non-overlap of PH1 and PH2 (0.37 ns at ff, 0.74 ns at ss, doc/note_clock_timing.rst).

Phase lines
-----------

The phase drivers' outputs overshoot VDD and dip below VSS at each edge, through their coupling to the core's buses, and before the buses were reordered PH2 reached 2.115 V at ff_cold. The stress bench therefore also reads the six phase lines and prints ``stress.phase_swing_v``, the largest of V - VSS and VDD - V over every line. Row ``phase_swing`` holds it to 2.08 V at every corner. Both the clock generator's output devices and every gate that a phase drives (the switches of hh_cmfb and hh_ota among them) see at most this voltage. The clock generator's inner nodes drive only gates inside the cell and are not read.

``signoff sim signoff/hastyhold.toml stress --corner ff_cold`` on the extracted core reads phase_swing_v = 2.059 V (PH1EB), with vmax_v = 2.036 V.

Junction forward bias
---------------------

While the gate charges, Mcharge's source (VDD) sits above its well (the top plate) for a moment, and the stress bench prints that forward bias as ``stress.junction_fwd_v``. The sign-off run of commit f7d9515 on the extracted core read 0.46 V at ff_cold, 0.40 V at tt, 0.35 V at ss_hot and 0.30 V at ss_cold. The highest value comes at -40 C, where a junction needs about 0.8 V to conduct, and at 85 C the bias is only 0.35 V. Row ``bootstrap_junction`` holds it to 0.5 V at every corner, under the turn-on of a junction at 85 C.
