Clock generator delays
======================

The first cut of hh_clkgen delayed PH1 by 1.35 ns after the rising CLK edge at ss, -40 C, 1.62 V, and its PH2-to-PH1E non-overlap was 0.296 ns at ff, -40 C, 1.98 V. Both miss the timing of the phases (1 ns or less, 0.3 ns or more). The stage delays change by a factor of about 2.1 between those two corners, so the non-overlap window of 0.3 to 1.0 ns and the PH1E lead window of 0.2 to 0.5 ns leave little room.

The delay before PH1 rises is set by the path from CLK through PH2 falling and the non-overlap chain, so the fix took stages out of that path and made the PH2 and PH1E drivers larger. A second miss came with the real gate loads of hh_ota and hh_cmfb, which put about 110 fF on PH1B. PH1B was then driven straight from the NOR that stretches PH1, and its slow edge pushed the PH1E lead to 0.63 ns at ss, -40 C. PH1 and PH1B now come from that NOR through separate drivers, with PH1B one stage behind PH1. The PH1 side of the non-overlap feedback is taken from PH1B, so the flip switches close only after the input switches have opened. The non-overlap inverters use L = 0.25 um and 0.3 um so that the fast corner still reaches 0.3 ns.

The figures below are VDD/2 crossings with the bootstrapped switches and the sampling network as loads, plus 40 fF on PH1 and PH2, 110 fF on PH1B and 70 fF on PH2B for the OTA, CMFB and wiring.

===========================  ======  =============  =============  =============
Figure (ns)                  tt      ss 85 C 1.62   ss -40 C 1.62  ff -40 C 1.98
===========================  ======  =============  =============  =============
PH1 rise after CLK rise      0.67    0.93           0.95           0.49
PH1 fall after CLK fall      0.56    0.79           0.80           0.42
PH1E lead on PH1             0.30    0.44           0.46           0.21
Non-overlap PH1 to PH2       0.49    0.69           0.74           0.37
Non-overlap PH2 to PH1E      0.45    0.63           0.66           0.33
PH1B behind PH1              0.09    0.12           0.11           0.06
===========================  ======  =============  =============  =============

The margins at the two extreme corners are 13 to 54 ps, so a change of any phase load needs this run again. With PD high every phase stays below 0.1 mV and the generator, the four bootstrapped switches and the sampling network draw less than 1 uA while CLK keeps running.

Hold past the next stage's sampling
-----------------------------------

The flip switches opened as soon as PH2 fell, 0.09 to 0.24 ns after the CLK rise, and the held output then started to move (5.8 mV at 0.3 ns at tt). A next stage clocked like this block samples 0.21 to 0.36 ns after its own CLK edge, so it read a moving output. PH2 must therefore fall at least 0.5 ns after the CLK rise at every corner.

The PH2 gate now takes a copy of CLK delayed by five inverters at L = 0.3 um (Mholddelay1 to Mholddelay5) in series with CLK in its pull-down (Mnor2_n4) and in parallel in its pull-up (Mnor2_p4). Only the falling edge of PH2 is delayed, so the hold starts as before. PH1 and PH1E wait for PH2 through the non-overlap chain, so they rise later by the same amount and the track phase is about 1 ns shorter, which the tracking row does not feel.

With the real phase loads of the whole circuit the PH1-to-PH2 non-overlap then read 0.297 ns at ff_cold, below the 0.3 ns of the phase plan. Mgap11_n, which pulls late1 down when PH1B rises, now has L = 0.7 um, which adds about 70 ps there. The func bench prints every phase edge from the whole circuit, and rows hold the PH2 fall, both non-overlaps and the PH1E lead at every corner. At ff_cold (schematic, ``signoff sim signoff/hastyhold.toml func --corner ff_cold``) PH2 falls 0.58 ns after the CLK rise, the non-overlaps are 0.34 and 0.36 ns, the PH1E lead is 0.22 ns and the held output moves 9 uV in the 0.5 ns after the rise. The table above is from the first cut and is kept for its comparison of the corners.

Both ends of the windows
------------------------

The phase plan gives windows, not only floors: 0.3 to 1.0 ns of non-overlap on each side and a PH1E lead of 0.2 to 0.5 ns. Rows nonoverlap_rise, nonoverlap_fall and ph1e_lead hold both ends. The slow, cold corner sits at the top of the lead window: ``signoff sim signoff/hastyhold.toml func --corner ss_cold`` on the extracted core reads lead_ns = 0.4994 ns, 0.6 ps inside its end, with gap_fall_ns = 0.872 ns. A longer lead at that corner would widen the time between the sampling instant and the input switches' opening, so you should treat this row as the first to watch when the clock generator changes.
