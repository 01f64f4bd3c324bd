Crossings
=========

The locked corners pair the slow process with high resistors and capacitors and the fast process with low ones, and they reach 85 C only at the low supply with slow devices. Each block's shortest bench was therefore run once outside CI at the crossings that the specification's ranges allow. The slow, cold crossing (ss, -40 C, 1.62 V) is the locked corner ss_cold, so the sign-off covers it. The other crossings are corners of ``signoff/crossings/hastyhold.toml``, which includes the whole-circuit configuration:

=====================  =======  ========  =====  ===========
Crossing               Process  VDD (V)   Temp   Res and cap
=====================  =======  ========  =====  ===========
ff_hot_low_rclow       ff       1.62      85 C   low
ff_hot_low_rchigh      ff       1.62      85 C   high
ss_hot_rclow           ss       1.62      85 C   low
ff_cold_rchigh         ff       1.98      -40 C  high
=====================  =======  ========  =====  ===========

You run them with ``make crossings``, or one at a time with ``signoff sim signoff/crossings/hastyhold.toml BENCH --corner CROSSING``, which wrote every figure below. The core is the C-only extraction of the drawn core and the other blocks are schematics. func, ota and loop ran at commit d324c99, before the phase buses of the core were reordered. stress ran at commit 30c0e82, after it, because that reorder was made to bring its figure back under its limit.

Results
-------

=========================  ======  ================  =================  ============  ==============
Figure                     Limit   ff_hot_low_rclow  ff_hot_low_rchigh  ss_hot_rclow  ff_cold_rchigh
=========================  ======  ================  =================  ============  ==============
func.err_mv                5.0     0.62              0.48               0.73          0.96
func.pwr_mw                9.5     5.74              5.73               5.74          6.56
func.hold_end_mv           0.1     0.0004            0.0002             0.0004        0.0040
func.ph2_late_ns           >=0.5   0.99              0.99               1.29          0.67
func.gap_rise_ns           >=0.3   0.51              0.51               0.69          0.36
func.gap_fall_ns           >=0.3   0.73              0.73               0.96          0.50
func.lead_ns               >=0.2   0.34              0.34               0.49          0.25
ota.a0_db                  >=70    73.5              74.2               74.1          86.7
loop.pm_dm_deg             >=60    68.2              70.7               69.1          73.9
loop.pm_cm_deg             >=60    102.5             103.2              101.7         100.4
stress.vmax_v              2.08    see below         see below          see below     2.034
=========================  ======  ================  =================  ============  ==============

Every figure meets its row. The stress bench at 30c0e82 ran at ff_cold_rchigh, the crossing nearest its limit. At d324c99 it read 1.715, 1.715 and 1.725 V at the other three crossings, where the highest supply is not reached, and 2.087 V at ff_cold_rchigh, which the bus reorder brought to 2.034 V (``doc/note_layout.rst``).

The first stage's bias was changed later, at commit cd66bee, for the hold input range (``doc/note_cascode_bias.rst``). ota then ran again at the four crossings, and loop at ff_hot_low_rclow, where the hold loop has the least margin. func, stress and the other three loop runs were not repeated.

=========================  ======  ================  =================  ============  ==============
Figure                     Limit   ff_hot_low_rclow  ff_hot_low_rchigh  ss_hot_rclow  ff_cold_rchigh
=========================  ======  ================  =================  ============  ==============
ota.a0_db                  >=70    74.8              75.9               76.6          85.6
ota.a0_range_db            >=70    72.9              73.7               73.5          85.3
loop.pm_dm_deg             >=60    68.2              not run            not run       not run
loop.pm_cm_deg             >=60    102.7             not run            not run       not run
=========================  ======  ================  =================  ============  ==============

Two misses were found at these crossings and mended, and both cases are still run here:

* ota.a0_db read 65.5 dB at ss_hot_rclow and 70.0 dB at ff_hot_low_rchigh, with Mpcasc 23 mV into triode, because VBPC and VBNC were resistor drops that followed the resistor corner. They now come from device replicas (``doc/note_cascode_bias.rst``). The project row ota_gain_fast_hot_low_supply keeps the fast, hot, low-supply case in CI. The resistor crossings can't be a row of the whole-circuit configuration, because a row's ``at`` sets only temperature, supply and parameters, and a corner added there would run every row.
* stress.vmax_v read 2.087 V at ff_cold_rchigh and at the locked ff_cold, from the coupling between the phase lines of the drawn core. The row bootstrap_stress holds it at ff_cold in CI.

The crossing of the nulling resistor with the second stage (DR8) is covered by loop.pm_dm_deg above, where the hold loop keeps 68 degrees or more. Rz gm2 spans 1.29 to 1.73 over the locked corners (``doc/note_nulling_resistor.rst``); it was not printed at the crossings.
