Summing-node step at the sampling edge
======================================

When PH1E falls, Mbottom and Mcm_p/Mcm_n release their channel charge and overlap charge onto XP and XN. The two sides get the same charge, so the differential error is below 0.03 mV and does not depend on the input, but the common mode of both summing nodes fell by 30 mV at ss, -40 C and by 56 mV at ff, -40 C. That step adds to the hold-phase shift of the OTA input common mode.

Half-width dummies on PH1EB removed the step but added 86 fF to each summing node and took the feedback factor down to 0.81. Instead, Ccancel_p and Ccancel_n (3.6 x 3.6 um, about 29 fF) couple PH1EB into XP and XN. PH1EB rises as PH1E falls, so the kick cancels most of the step, and because PH1EB lags PH1E the kick arrives after the summing nodes float. The remaining step is -5 mV at tt, +6 mV at ss, -40 C, +4 mV at ss, 85 C and -17 mV at ff, -40 C. Each cap adds 29 fF to its summing node (about 72 fF in all with Mbottom and Mcm).
