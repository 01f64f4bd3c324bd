Model agreement
===============

Row model_agreement holds the model with its noise off to the transistors' SNDR from the 64-sample sfdr record within 2 dB at every corner. The model bench meets it at tt and ff_cold and misses it at ss_hot and ss_cold. The misses are recorded here with the three attempts that were made and the analysis of what the model leaves out.

Figures
-------

Each figure below is from ``signoff sim signoff/hastyhold.toml model --corner C --samples 0 --out build/signoff/model_C`` on the final model, with the extracted core. The transistor SNDR of each corner equals that of the sfdr row in the CI run of commit f7d9515.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model, noise off
     - Difference
     - Transistor HD2
     - Model HD2
   * - tt
     - 96.66 dB
     - 98.21 dB
     - 1.55 dB
     - -97.4 dBc
     - -98.3 dBc
   * - ss_hot
     - 99.61 dB
     - 103.17 dB
     - 3.56 dB
     - -102.5 dBc
     - -103.5 dBc
   * - ss_cold
     - 95.11 dB
     - 100.82 dB
     - 5.71 dB
     - -99.6 dBc
     - -101.2 dBc
   * - ff_cold
     - 94.46 dB
     - 95.66 dB
     - 1.19 dB
     - -95.3 dBc
     - -95.7 dBc

Attempts
--------

The first two attempts ran the block decks by hand at a corner and the model on the sfdr record of the CI run, which the model bench's own record reproduces exactly. The third is the model bench as committed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 1
     - common mode from 16 held levels with the squares of the last three values and one memory term, OTA gain from an AC run at seven frozen points
     - 1.79 dB
     - not run
     - no figure, the fit gave a negative memory (-0.07)
     - not run
   * - 2
     - 24 held levels, and the products of consecutive values in the common mode
     - 1.54 dB
     - not run
     - 5.70 dB
     - not run
   * - 3
     - OTA transfer from a DC sweep of the frozen summing node, switch probes at five levels, all in one bench
     - 1.55 dB
     - 3.56 dB
     - 5.71 dB
     - 1.19 dB

The best figures are those of attempt 3 (attempt 2 at ss_cold, 5.70 dB).

What the model leaves out
-------------------------

The transistors' SNDR is set by the second harmonic and by a floor of everything else. The model carries the second harmonic through the output common mode, and its common mode at twice the tone frequency lands within 0.4 dB and 4 degrees of the transistors' at each corner. Its differential second harmonic is 0.4 to 1.7 dB low, because a part of 0.4 uV at tt and 1.4 uV at ss_cold does not go through the common mode. The step-level sequence of the same corner shows no such part, so it needs a moving input, and no block deck isolates it yet.

The floor is what misses the row. At ss_cold the bins other than the tone and its second harmonic add up to -97.0 dBc (4.5 uV rms), and at ss_hot to -102.8 dBc, against -105.0 dBc at tt. In the held levels of the sequence at the same corner, once the common mode, the linear memory and a cubic term are taken out, the error is 0.18 uV rms at ss_cold and 0.47 uV at ss_hot, so the circuit holds static levels cleanly. In the sfdr record the residual is 5.8 uV rms where the input moves fastest (|cos| above 0.7) and 2.1 uV where it moves slowest at ss_cold, and 2.1 against 0.9 uV at ss_hot. An error that grows with the input slope and has no tone of its own acts as a sampling-instant error of about 0.27 ps rms at ss_cold. That is the size of the time resolution of the transient around the PH1E edge at ``tran 0.05n`` and ``reltol=1e-4``, so it is most likely a property of the simulation rather than of the circuit, and the model has no block that gives it. Fitting it to the record is not allowed.

The third harmonic is also low in the model. The OTA's DC transfer gives 0.15 uV at tt and 0.56 uV at ss_hot, while a cubic term fitted to the held levels of the sequence gives 0.64 and 1.49 uV, the latter equal to the transistors' 1.49 uV. The rest of that static odd-order error comes from outside the OTA, most likely from the input switch's charge after PH1E has opened, which the switch deck does not read. It weighs little against the second harmonic and the floor.

The transistor record's floor
-----------------------------

The floor turned out to be the simulator's. The sfdr deck ran with ngspice's default truncation-error control (trtol = 7), under which the step placement at the PH1E edge varies from cycle to cycle. The same deck with ``option trtol=1`` gives these 64-sample records (``signoff sim signoff/hastyhold.toml sfdr --corner C --samples 0``, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner, transient
     - SNDR
     - HD2
     - Bins other than the tone and HD2
   * - ss_cold, 0.05 ns cap, default trtol (CI run of f7d9515)
     - 95.07 dB
     - -99.6 dBc
     - -97.0 dBc
   * - ss_cold, 0.1 ns cap, default trtol
     - 97.86 dB
     - -100.7 dBc
     - -101.1 dBc
   * - ss_cold, 0.1 ns cap, trtol 1
     - 100.50 dB
     - -101.0 dBc
     - -109.9 dBc
   * - ss_cold, 0.25 ns cap, trtol 1
     - 100.41 dB
     -
     -
   * - ss_hot, 0.05 ns cap, default trtol (CI run of f7d9515)
     - 99.61 dB
     - -102.5 dBc
     - -102.8 dBc
   * - ss_hot, 0.1 ns cap, trtol 1
     - 101.21 dB
     - -102.6 dBc
     - -106.8 dBc

The sfdr deck, and with it the model bench's transistor record, now runs with trtol = 1 and a 0.1 ns cap. Against the model's figures above, the difference becomes 0.32 dB at ss_cold and 1.96 dB at ss_hot. At ss_hot the third harmonic (-110 dBc) is now the largest part of the floor, and the model's is about 3 times too small, as described above, so that corner keeps little margin. The figures of the sign-off run are in the datasheet.

The third harmonic
------------------

The model's third harmonic was then worked on directly, because a more symmetric bottom-plate switch takes the second harmonic away and leaves the third to set the SNDR (``doc/note_bottom_plate_switch.rst``).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result at ss_hot
   * - 1
     - Summing-node steps of PH1E read at five input levels instead of three, fitted with a cubic (model bench on a copy of commit f3547bc)
     - The steps are linear in the level to 0.3 uV, and their cubic gives 0.08 uV of third harmonic, so charge injection is not the missing part. Not kept.
   * - 2
     - Static third-order error of the sequence's held levels beyond the model's own static value (``doc/note_model.rst``), rerun with ``--reread`` on the model bench's run folders of commit bcfec3a
     - 0.63 uV of third harmonic added, difference 1.95 dB before and 1.52 dB after, and lower at every other corner. Kept. The CI of commit d254911 reads 1.68 dB.
   * - 3
     - A static cubic of the same kind (the held levels fitted after a term for the previous held value) with the 13-finger Mbottom, whose second harmonic is -122 dBc, computed on that switch's run folders outside the model
     - 2.2 dB, so row model_agreement is still missed with that switch.

What is left of the transistors' third harmonic does not show in the static levels of the sequence. It grows with the input slope, so it needs a block deck with a moving input, and the model has none yet. Until it does, Mbottom keeps 12 fingers, whose second harmonic the model follows, and the item stays on the pending list as model_third_harmonic.
