* hastyhold track-and-hold

.subckt hastyhold VDD VSS INP INN OUTP OUTN CLK IREF PD
xbody VDD VSS INP INN OUTP OUTN OUTP OUTN FP FN FP FN CLK IREF PD hh_body
.ends hastyhold

* The OTA outputs (OTAP, OTAN) and the first-stage outputs (FP, FN against the
* second-stage gates GATEP, GATEN) are ports of their own so that the loop bench
* can break the hold and common-mode loops there. In hastyhold each pair is tied.
.subckt hh_body VDD VSS INP INN OUTP OUTN OTAP OTAN FP FN GATEP GATEN CLK IREF PD

* phases
xclock VDD VSS CLK PD PH1 PH1B PH1E PH1EB PH2 PH2B PDB hh_clkgen

* bias and reference levels
xbias VDD VSS IREF PD VBP VBPC VBNC VBN VCMO1 VCMX VOCM VCMB hh_bias

* switches and sampling capacitors
xcore VDD VSS INP INN OUTP OUTN XP XN VCMX PH1 PH1B PH1E PH1EB PH2 PH2B hh_core

* amplifier and its common-mode loop
xota VDD VSS XP XN OTAP OTAN VCMFB VCMO1 VBP VBPC VBNC VBN PH1 PH1B PD PDB FP FN GATEP GATEN hh_ota
xcmfb VDD VSS OUTP OUTN VOCM VCMB VCMFB PH1 PH1B PH2 PH2B PD PDB hh_cmfb

* estimated wire loads outside the core
* Phase lines run from the clock generator across the core and the OTA.
cwire_ph1 PH1 VSS 25f
cwire_ph1b PH1B VSS 25f
cwire_ph1e PH1E VSS 20f
cwire_ph1eb PH1EB VSS 20f
cwire_ph2 PH2 VSS 25f
cwire_ph2b PH2B VSS 25f
cwire_outp OUTP VSS 10f
cwire_outn OUTN VSS 10f
cwire_vcmfb VCMFB VSS 3f
cwire_vcmx VCMX VSS 8f
.ends hh_body
