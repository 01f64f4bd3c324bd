Second-stage fault
==================

``tests/faults/short_second_stage.patch`` draws the OTA's second stage (Mdrive_p, Mdrive_n, Msource_p, Msource_n) at the minimum channel length of 0.15 um. It is the circuit fault that moves a figure of the model, and the ota bench catches it.

Since the first stage was given room over the hold input range (``doc/note_cascode_bias.rst``), the patched circuit reads 69.90 dB at ss_hot on row ota_gain, only 0.1 dB under its limit, and 68.51 dB on row ota_gain_input_range, the lowest gain over the settled hold common mode and 0.1 V either side (``signoff sim signoff/hastyhold.toml ota --corner ss_hot --samples 0`` on a patched copy of commit b22b537, extracted core). The fault entry in ``signoff/hastyhold.toml`` is therefore held to ota_gain_input_range, which the same bench prints, so that the catch does not rest on 0.1 dB. The figures below were read before that change, when row ota_gain caught it at 69.1 dB.

Shortening Mdrive alone was tried first. ``signoff sim signoff/hastyhold.toml ota`` on a patched copy read 74.3 dB at tt and 70.9 dB at ss_hot, so ota_gain would not catch it, because the output resistance of the second stage is set mostly by Msource. Shortening Msource alone read 69.7 dB at ss_hot, and the whole stage 69.1 dB, which fails the 70 dB row. A driver drawn a tenth as wide (W = 15.6 um) was tried too, but then the hold loop loses control at full-scale output and the frozen-hold bench voids its run, so that slip is caught only by a void, not by a measured figure.

One run of the model bench at tt with the patch applied (``signoff sim signoff/hastyhold.toml model --corner tt --samples 0``, extracted core, sfdr deck with a 0.1 ns cap and the default trtol) moved the model's figures as follows:

.. list-table::
   :header-rows: 1

   * - Figure
     - Design
     - With the patch
   * - a0_db, OTA gain in the hold loop at zero output
     - 82.65 dB
     - 70.88 dB
   * - a0_swing_db, the lower gain at the ends of the swing
     - 82.04 dB
     - 70.47 dB
   * - pm_deg
     - 70.8 deg
     - 87.7 deg
   * - sndr_model_db, model with noise off, 64 samples
     - 97.77 dB
     - 91.69 dB
   * - sndr_transistor_db
     - 96.64 dB
     - 91.67 dB
   * - sndr_err_db
     - 1.12 dB
     - 0.02 dB
   * - sndr4k_db, model with noise, 4096 samples
     - 65.69 dB
     - 65.82 dB

The gain drop lowers the 64-sample SNDR of the model by 6.1 dB, and the transistors move by the same amount. The 4096-sample SNDR hardly moves, because noise sets it.
