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

Perfectly matched halves give no second harmonic, and the transistors' 64-sample record shows one 97 dB down at tt. It comes through the output common mode. The held common mode moves with the square of the held value and with the value held before, by about 1.9 mV at twice the tone frequency at tt, because the CMFB capacitors carry charge from one hold into the next and track leaves part of the last output on the outputs. The extracted core has 1.6 fF more wiring on XP than on XN and unequal cross capacitance between each summing node and the other side's bottom plate, so a common-mode step at the outputs leaves a differential step of about 0.3 % of it. Three runs agree on that ratio at tt: the held values of the CI sfdr record regressed on their common mode (0.0033), the step-level sequence (0.0030) and the in-phase injection of the frozen hold (0.0031). The model takes the last.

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
   * - ``record.sp``
     - the whole circuit with the sfdr stimulus of ``benches/sfdr.sp``
     - the transistor record, read by ``benches/measure.py sfdr``

Running it
----------

Run one corner with::

    signoff sim signoff/hastyhold.toml model --corner tt --samples 0

The bench prints ``sndr_err_db``, ``sndr_transistor_db``, ``sndr_model_db``, ``sndr4k_db`` and every parameter as ``name = number`` lines, and writes ``model.json``, ``spectrum4k.txt``, ``spectrum64.txt`` and ``sndr_amplitude.txt`` into its run folder for the datasheet. The long records use 4096 samples of a tone of 1857 cycles (9.0674 MHz), and the amplitude sweep runs from -40 to 0 dBFS with 1.0 Vpp differential as full scale. A failed simulation, an error in a deck's log, or a missing or unreadable block result stops the bench with a non-zero exit.

If you change only the Python model, you can rerun it on a finished run folder without simulating::

    SIGNOFF_DIR=FOLDER SIGNOFF_HEADER=FOLDER/header.spice SIGNOFF_NETLIST=FOLDER/cells.spice \
    SIGNOFF_CORNER=tt python3 -m model.bench --reread
