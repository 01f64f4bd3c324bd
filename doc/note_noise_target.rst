Noise design target
===================

The plan's budget sets a design target of 160 uV for the total differential input-referred noise at 85 C, against the specification's limit of 200 uV. The noise bench adds the frozen hold's .noise output (1 kHz to 10 GHz) to the sampled 2kT/(beta Cs), so the figure is an estimate. With the changes below it reads 168.7 uV at tt and 180.9 uV at ff_cold (both at 85 C), against 180.2 and 193.2 uV before. The target is not reached with the OTA's second stage, its compensation and its load alone, and the last sections give what it needs from the first stage or from Cs.

Every figure is from ``signoff sim signoff/hastyhold.toml BENCH --corner C --samples 0`` with the extracted core and the other blocks as schematics. "Before" is commit f3547bc. "Now" is the design of attempt 3, committed on top of it.

Breakdown of the held noise
---------------------------

The noise bench now prints the integrated output noise of every device, summed in power over device groups (``held_GROUP_uv``). The reader fails when the groups do not add up to the total within 1 % in power. The table gives both sides of each group together, at 85 C.

.. list-table::
   :header-rows: 1

   * - Group
     - tt before
     - ff_cold before
     - tt now
     - ff_cold now
   * - Mdrive
     - 88.3
     - 95.1
     - 71.7
     - 77.3
   * - Mload, load diode and its cascode
     - 71.2
     - 74.5
     - 70.0
     - 73.2
   * - input pair
     - 68.4
     - 73.6
     - 67.0
     - 72.2
   * - Msource
     - 47.5
     - 51.3
     - 38.4
     - 41.5
   * - Mnull and its bias chain
     - 42.0
     - 44.5
     - 40.3
     - 42.7
   * - switches (core, equalising, power-down)
     - 14.3
     - 14.9
     - 13.0
     - 13.6
   * - cascodes
     - 8.1
     - 9.2
     - 7.4
     - 8.5
   * - CMFB
     - 6.3
     - 7.2
     - 4.8
     - 5.7
   * - first-stage common-mode loop, bias network, tail, clock
     - 3.7
     - 5.1
     - 3.3
     - 4.8
   * - held noise (held_uv)
     - 148.0
     - 158.1
     - 133.7
     - 142.8
   * - sampled 2kT/(beta Cs)
     - 102.8
     - 111.0
     - 102.8
     - 111.0
   * - total (vn_uv)
     - 180.2
     - 193.2
     - 168.7
     - 180.9

All figures are in uV rms. The tail, the bias network and the references move both sides together, so they hardly reach the differential output. Flicker noise is 39 uV of the 148 uV held at tt before (Mdrive 25.5, loads 27.5 and input pair 11.0 uV), which the sizing tool leaves out. The Mdrive part extends far above the loop's crossover (half of it lies above 350 MHz and a tenth above 1.6 GHz), because the output node sees only gm2 Cc/(Cc + C1) and CL there. The input pair and loads lie within the closed-loop band (half below 100 MHz).

Bench and tool against the transistors
--------------------------------------

The bench's sum is sound. Its noise bandwidth is that of the frozen hold loop with the real load, the device contributions add up to its total, and the sampled term uses the beta of the same loop (0.792 at tt, 0.776 at ff_cold). No source in the hold path is left out. The fixture's 50 ohm input resistors add 0.3 uV and the kit's poly resistors in hh_bias a few nV.

The sizing tool (``build/dsr/summary.txt``, before) gets four terms wrong, at tt:

.. list-table::
   :header-rows: 1

   * - Term
     - Tool
     - Bench
     - Cause
   * - sampled charge
     - 100.1
     - 102.8
     - the tool's Cp gives beta 0.830, the AC run of the hold loop 0.792
   * - first stage (input pair and loads)
     - 77.2
     - 98.7
     - its thermal part (94.1 uV) is 1.5 times the formula with gamma 1 in power, and flicker noise is left out
   * - second stage (Mdrive and Msource)
     - 73.6
     - 100.3
     - its thermal part (96.4 uV) is 1.7 times the formula with gamma 1 in power
   * - nulling resistor
     - 63.6
     - 42.0
     - 2kT Rz gm2/CL takes Cc as a short at every frequency, which reads 2.3 times high in power
   * - switches and references
     - 50.0
     - 18.0
     - a budget seed, not a computation
   * - total
     - 167.2
     - 180.2
     -

The tool's total happens to sit close to the bench because its errors partly cancel. With the present sizes it prints 160.8 uV (noise target FAIL by 0.8 uV) while the bench reads 168.7 uV, so you should read the tool's noise target as a trend and the bench as the figure.

Attempts
--------

Three attempts were run on the benches. In every one the currents were kept, so func.pwr_mw stays at 6.21 mW (tt, attempt 3). Each row gives the worst corner of the four.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - vn_uv tt / ff_cold
     - pm_hold
     - ota.a0_db ss_hot
     - settle.err_mv
     - model.sndr_err_db ss_hot
   * - 1
     - Cc 39.2 x 39.2 um (3.10 pF), Cload 45.2 x 45.2 um (4.12 pF), Mnull 280 um in 28 fingers (Rz 2.25/gm2)
     - 166.7 / 178.7
     - 71.4 deg (ss_hot)
     - 75.55 dB
     - 0.0015 mV ss_hot, 0.0060 mV ff_cold
     - 2.41 dB, fails
   * - 2
     - attempt 1 with CMFB sense and refresh capacitors of 10 x 10 um instead of 7 x 7 um
     - 166.0 / not run
     - 71.9 deg (tt, other corners not run)
     - not run
     - not run
     - 2.68 dB, fails
   * - 3
     - attempt 1 with Cc back at 38 x 38 um (2.92 pF)
     - 168.7 / 180.9
     - 70.3 deg (ss_hot)
     - 75.56 dB
     - 0.0015 mV ss_hot, 0.0063 mV ff_cold
     - 1.99 dB, met

Attempt 3 is kept. The larger output capacitor lowers the output-stage noise as 1/CL, and the larger Rz places the compensation zero against the lower second pole, so the phase margin stays within half a degree of where it was (70.8 deg before, 70.3 deg now, both at the worst corner). The hold loop crosses at 89.4 MHz at ss_hot (90.8 MHz before), above the plan's 80 MHz. At the crossings it keeps 68.0 deg or more (ss_hot_rclow 68.0, ff_hot_low_rclow 68.1, ff_hot_low_rchigh 70.1, ff_cold_rchigh 74.4). pm_cm is 95.6 deg at ss_cold (97.2 before). ota.a0_db is 86.47 dB at ff_cold and 73.56 dB at ff, 85 C, 1.62 V. func at tt gives err_mv 1.06 mV and hold_end_mv 0.00008 mV. Both planted OTA faults still fail their rows: pm_hold reads 54.6 deg at ss_hot with the nulling resistors shorted, and ota_gain 69.13 dB at ss_hot with the second stage at minimum length.

Before the attempts, the levers were swept one at a time on the noise deck at tt, 85 C, with the netlist edited in the run folder. Cload 40.4 x 40.4 um alone lowered the held noise from 148.0 to 140.1 uV and cost 3.4 degrees of phase margin. Mnull 30 % wider lowered its own part but raised that of Mdrive and cost 3.5 degrees. With Mnull 20 % narrower instead, the larger Cload kept the phase margin of before. Msource at L = 0.5 um and W = 118 um (the same gate area at half the W/L, with Mcmbrep in hh_bias scaled to match) took its part from 47.5 to 39.2 uV, but with the other changes it took only 1.2 uV off the held noise and 5.5 degrees off the first-stage common-mode margin, so it was left out. The largest variant tried, Cload 57 x 57 um with Cc 39.2 x 39.2 um and Mnull at 220 um, gave 159.4 uV at tt with 68.6 degrees of phase margin. It puts CL + Cc at 11.3 pF and breaks the slewing budget below.

Model agreement
---------------

The model's agreement at ss_hot decided between the attempts. Besides the three attempts, four more variants were run on the model bench at ss_hot alone: Cload 40 x 40 um with Mnull 320 um (2.22 dB with Cc 3.10 pF, 2.03 dB with Cc 2.92 pF), Cload 36.5 x 36.5 um with Mnull 360 um (2.36 dB), and attempt 3 with the larger CMFB capacitors (2.49 dB). The figure does not follow the size of the change. The transistors' second harmonic grows with the output common mode that the slower common-mode loop leaves at the sampling instant (cm_fit_uv 108.5 before, 134.5 in attempt 1), and the model follows it only in part. Faster common-mode settling (attempt 2) brought the transistors back to 101.2 dB but made the model cleaner still (103.9 dB), because the transistors' floor of about -109 dBc in the third harmonic and the other bins, which the model does not carry (``doc/note_model_agreement.rst``), then dominates. The difference therefore moves by a few tenths of a dB with any change of the OTA, and attempt 3 meets the row by 0.006 dB.

Why the target is out of reach
------------------------------

Four bounds hold the OTA part where it is:

* The plan's slewing budget (0.25 V in 2 ns or less) limits CL + Cc to 9.0 pF at the seeded second-stage current of 1125 uA. Attempt 3 is at 8.7 pF in the tool (1.93 ns).
* beta x GBW must stay at 80 MHz or more at the slowest corner, so Cc can grow by about 12 % at the present gm1 (89.4 MHz at ss_hot now). That bounds the first-stage part, which is set by kT/Cc.
* Power stays at 6.21 mW, so gm2 and the second-stage current do not grow with CL.
* The model's agreement at ss_hot (above) leaves no room for changes of the common-mode loop or of Cc.

The input pair and loads (96.9 uV at tt now) and the sampled charge (102.8 uV) are now the two largest parts, and neither belongs to the OTA's second stage. At tt the target needs one of these:

* a larger Cs, 1.62 pF a side instead of 1.18 pF (sampled 87.9 uV), with the held noise as it is now
* a first stage at 1.43 times gm1 with Cc scaled with it (4.2 pF), which needs about 250 uA more tail current (0.45 mW), and 11 % more second-stage current (0.45 mW) to keep the slewing budget at the present CL

At ff_cold (cap low, Cs 1.03 pF) the target would need the held noise at 115 uV with the present Cs, or Cs at 2.4 pF a side with the present held noise. The 160 uV target is therefore read at tt, as the sizing tool computes it.

Frozen operating point at ff, -40 C
-----------------------------------

With attempt 1 the ota bench voided its run at ff_cold: the frozen operating point put OUTP 19 mV away from the end of the transient, over the 10 mV check. Two causes were found. The held voltages were set with ``$&value``, which keeps six digits, and 1 uV between XP and XN moves the frozen output by 20 mV where the gain is 87 dB. The larger part came from the transient itself: at reltol 1e-4 its end point differed from the true steady state by the equivalent of 1.5 uV on the summing nodes. The same transient at reltol 1e-5 gave 5 mV and at 1e-6 gave 1 mV. The decks now alter each held source with the vector itself, and ota.sp runs its transients at reltol 1e-6, which takes 28 s for one polarity at ff_cold instead of 10 s. The design of before gave 3.0 mV with the old deck and 6.5 mV with full precision alone, so it was near the check too.

Other rows
----------

The other rows that the OTA's load can move were run once on attempt 3.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - Now
   * - startup.cycles
     - tt
     - 12
     - 11
   * - func.err_mv
     - ff_cold
     - 1.44 mV
     - 1.44 mV
   * - func.hold_end_mv
     - ff_cold
     - 0.0048 mV
     - 0.0032 mV
   * - func.lead_ns
     - ff_cold
     -
     - 0.244 ns
   * - stress.vmax_v
     - ff_cold
     - 2.04 V
     - 2.036 V
   * - stress.phase_swing_v
     - ff_cold
     - 2.06 V
     - 2.062 V
   * - func.lead_ns
     - ss_cold
     - 0.4994 ns
     - 0.4994 ns
   * - model.sndr4k_db
     - ss_hot
     - 65.43 dB
     - 66.02 dB
   * - model.sndr_err_db
     - tt
     - 0.17 dB
     - 0.37 dB
   * - model.sndr_err_db
     - ss_cold
     - 0.66 dB
     - 0.76 dB
   * - model.sndr_err_db
     - ff_cold
     - 0.57 dB
     - 0.35 dB
   * - SFDR of the model bench's 64-sample transistor record (the sfdr deck)
     - ss_hot
     - 102.6 dBc
     - 101.5 dBc
   * - the same
     - ff_cold
     - 95.2 dBc (sfdr row)
     - 95.1 dBc

Not run
-------

track, offset, powerdown and core_ron were not run on attempt 3, and neither were func at ss_hot and the crossings other than loop. The sfdr row was not run as such, but its deck's 64-sample record was, inside the model bench at every corner (97.9 dBc at tt).
