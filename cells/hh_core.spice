* hastyhold core

.subckt hh_core VDD VSS INP INN OUTP OUTN XP XN VCMX PH1 PH1B PH1E PH1EB PH2 PH2B

* input switches, closed in track
xinput_p VDD VSS INP AP PH1 PH1B hh_bootsw
xinput_n VDD VSS INN AN PH1 PH1B hh_bootsw

* flip switches, closed in hold; IN is the output side so the bootstrap follows the OTA
xflip_p VDD VSS OUTP AP PH2 PH2B hh_bootsw
xflip_n VDD VSS OUTN AN PH2 PH2B hh_bootsw

* sampling capacitors and bottom-plate switches
xsample VDD VSS AP AN XP XN VCMX PH1E PH1EB hh_sampnet

.ends hh_core
