Second-stage fault
==================

``tests/faults/short_second_stage.patch`` draws the OTA's second stage (Mdrive_p, Mdrive_n, Msource_p, Msource_n) at the minimum channel length of 0.15 um. It is the circuit fault that moves a figure of the model, and row ota_gain catches it.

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
