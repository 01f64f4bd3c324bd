Behavioural model
=================

The model in ``model/`` computes the held differential output of every sample from the effects below. Each parameter comes from a block run at the same corner, made by the model bench itself, or from the extracted core's netlist. No parameter is fitted to the transistors' sfdr record.

.. list-table::
   :header-rows: 1

   * - Effect
     - Equation (``model/effects.py``)
     - Parameters and their block
   * - Input switch on-resistance with Cs
     - each side samples v(t - tau(v)), tau = (50 ohm + Ron(v) + Rbottom/2)(Cs + C_A)
     - Ron of each side against level and Rbottom from ``switch``; Cs and the wiring on AP, AN from the extracted core
   * - Charge injection
     - the summing-node step dx left by PH1E moves the output by -dx Ct/Cs, each side
     - dx on XP and XN at three input levels from ``switch``; Ct from the extracted core
   * - Finite gain over the swing
     - out + x(out)/beta = sampled, with x(out) the summing node that holds out
     - OTA DC transfer and beta from ``hold``
   * - Static third-order error beyond the OTA transfer
     - c3 v^3 added to the held value
     - c3 fitted to the held DC levels of ``sequence`` less the model's own static value, beside offset, linear, square and one-sample memory terms
   * - Slewing and settling
     - slew until the step is within SR/wu, then two-pole settling with wu = beta GBW and zeta from PM
     - tail current, Miller and load capacitors, loop gain from ``hold``; hold window from ``sequence``
   * - Output common mode
     - cm[n] = c + rho cm[n-1] + b0 v[n]^2 + b1 v[n-1]^2 + d0 v[n] v[n-1] + d1 v[n-1] v[n-2]
     - held levels and common modes from ``sequence``
   * - Common mode into the differential output
     - k (cm[n] - c/(1 - rho))
     - k from an in-phase injection at the outputs of the frozen hold (``hold``)
   * - Noise (switched on for the long records)
     - sqrt(2kT/(beta Cs) + vn_hold^2), one seeded draw a sample
     - .noise of the frozen hold and beta from ``hold``

Second harmonic
---------------

Perfectly matched halves give no second harmonic, and the transistors' 64-sample record shows one 97 dB down at tt. It comes through the output common mode. The held common mode moves with the square of the held value and with the value held before, by about 1.9 mV at twice the tone frequency at tt, because the CMFB capacitors carry charge from one hold into the next and track leaves part of the last output on the outputs. The extracted core has 1.6 fF more wiring on XP than on XN and unequal cross capacitance between each summing node and the other side's bottom plate, so a common-mode step at the outputs leaves a differential step of about 0.3 % of it. Three runs give that ratio at tt: the held values of the CI sfdr record regressed on their common mode (0.0033), the held levels of the step-level sequence (0.0031) and the in-phase injection of the frozen hold (0.0031). The model takes the last, which reads 0.0030 to 0.0031 at every corner.

Static third-order error
------------------------

The OTA's DC transfer from the frozen hold gives a third harmonic of 0.15 uV at tt and 0.56 uV at ss_hot, about a third of what the clocked circuit holds at DC. The model therefore takes the cubic that is left in the sequence's held levels once its own static value (finite gain, PH1E steps and the common mode) is taken out. Offset, linear, square and one-sample memory terms are fitted beside the cubic, because the held levels also carry a gain error and a part of the level held before, which would otherwise lean on it. The bench prints the cubic (``static_cubic_per_v2``), its third harmonic at the sfdr amplitude (``static_hd3_uv``) and what the fit leaves (``static_fit_uv``).

Rerun with ``--reread`` on the model bench's own run folders at the four corners (extracted core, commit bcfec3a), the cubic adds 0.47 to 0.79 uV of third harmonic and leaves 0.27 to 0.83 uV rms, and the difference from the transistors falls at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model before
     - Model with the cubic
     - Third harmonic of the cubic
   * - tt
     - 98.02 dB
     - 98.35 dB (0.32 dB)
     - 98.26 dB (0.24 dB)
     - 0.62 uV
   * - ss_hot
     - 101.53 dB
     - 103.48 dB (1.95 dB)
     - 103.05 dB (1.52 dB)
     - 0.63 uV
   * - ss_cold
     - 101.78 dB
     - 102.42 dB (0.65 dB)
     - 102.29 dB (0.52 dB)
     - 0.47 uV
   * - ff_cold
     - 95.35 dB
     - 95.78 dB (0.43 dB)
     - 95.72 dB (0.37 dB)
     - 0.79 uV

Block decks
-----------

The model bench is ``python3 -m model.bench``, a command bench in ``signoff/hastyhold.toml``. It writes its decks from ``benches/model/`` into the run folder with the corner's header and cells ahead of them, and runs them one at a time.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Gives
   * - ``switch.sp``
     - the extracted core alone, phases from sources through 50 ohm
     - Ron of each input switch at five levels from 0.65 to 1.15 V, Rbottom, XP and XN steps when PH1E opens at -0.25, 0 and +0.25 V a side, the Cs unit
   * - ``hold.sp``
     - the whole circuit frozen in hold (``benches/frozen_hold.spice``)
     - OTA currents and capacitors, beta, the differential loop gain, k, the hold loop's .noise, and a DC sweep of XP that gives the OTA's transfer to +/-0.55 V out
   * - ``sequence.sp``
     - the whole circuit, 24 DC levels, each held once
     - the common-mode terms, the PH1E and PH2 delays and the hold window
   * - ``benches/sfdr.sp``
     - the whole circuit with the sfdr stimulus of ``benches/sfdr.sp``
     - the transistor record, read with the sfdr reader's own functions in ``benches/measure.py``

Running it
----------

Run one corner with::

    signoff sim signoff/hastyhold.toml model --corner tt --samples 0

The bench prints ``sndr_err_db``, ``sndr_transistor_db``, ``sndr_model_db``, ``sndr4k_db`` and every parameter as ``name = number`` lines, and writes ``model.json``, ``spectrum4k.txt``, ``spectrum64.txt`` and ``sndr_amplitude.txt`` into its run folder for the datasheet. The long records use 4096 samples of a tone of 1857 cycles (9.0674 MHz), and the amplitude sweep runs from -40 to 0 dBFS with 1.0 Vpp differential as full scale. A failed simulation, an error in a deck's log, or a missing or unreadable block result stops the bench with a non-zero exit.

If you change only the Python model, you can rerun it on a finished run folder without simulating::

    SIGNOFF_DIR=FOLDER SIGNOFF_HEADER=FOLDER/header.spice SIGNOFF_NETLIST=FOLDER/cells.spice \
    SIGNOFF_CORNER=tt python3 -m model.bench --reread

Results
-------

Each column is one run of ``signoff sim signoff/hastyhold.toml model --corner C --samples 0``, with the core from its C-only extraction and the other blocks from their schematics. The transistor figures are the extracted circuit's, every other figure is the model's, and each parameter is the block's at that corner. The row model_agreement is met at tt and ff_cold and missed at ss_hot and ss_cold (``doc/note_model_agreement.rst``). The stretch row sndr_model is met at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``sndr_transistor_db`` (dB)
     - 96.66
     - 99.61
     - 95.11
     - 94.46
   * - ``sndr_model_db``, noise off (dB)
     - 98.21
     - 103.17
     - 100.82
     - 95.66
   * - ``sndr_err_db`` (dB, at most 2.0)
     - 1.55
     - 3.56
     - 5.71
     - 1.19
   * - ``sndr4k_db``, noise on (dB, at least 59)
     - 65.66
     - 65.43
     - 67.31
     - 66.21
   * - ``a0_db`` at zero output (dB)
     - 82.65
     - 75.96
     - 80.75
     - 86.79
   * - ``a0_swing_db`` at +/-0.55 V out (dB)
     - 82.04
     - 74.93
     - 80.00
     - 86.41
   * - ``beta_gbw_mhz`` (MHz)
     - 114.5
     - 90.8
     - 107.7
     - 146.5
   * - ``pm_deg`` (deg)
     - 71.1
     - 70.8
     - 75.7
     - 72.2
   * - ``slew_v_per_us`` (V/us, differential)
     - 204
     - 184
     - 169
     - 223
   * - ``ron_p_low_ohm``, ``ron_p_mid_ohm``, ``ron_p_high_ohm`` (ohm)
     - 20.4, 21.3, 22.1
     - 30.8, 32.6, 34.5
     - 22.1, 23.5, 25.0
     - 11.1, 11.4, 11.8
   * - ``r_bottom_ohm`` (ohm)
     - 15.7
     - 28.1
     - 22.1
     - 7.9
   * - ``cs_p_pf`` (pF)
     - 1.181
     - 1.338
     - 1.338
     - 1.035
   * - ``injection_mv`` (mV)
     - -0.461
     - -0.420
     - -0.433
     - -0.487
   * - ``cm_to_dm``
     - 0.00306
     - 0.00307
     - 0.00300
     - 0.00303
   * - ``noise_uv`` (uV rms)
     - 165.1
     - 169.6
     - 136.7
     - 155.1

The INN switch reads the same as the INP switch to 0.01 ohm at every level. The bench prints the remaining parameters (the common-mode terms, the hold window and the PH1E delay, the wiring capacitance of each node) and ``model.json`` keeps them with their units and decks.

One run takes about 20 minutes with two corners running at once on the shared 8-core machine: 7 to 8.5 minutes for the three block decks (switch 35 s, hold 130 s, sequence 4 to 5 minutes) and 11 to 13 minutes for the transistor record.
