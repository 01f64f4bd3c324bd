* two sampling units a side with wiring capacitance, for the model's netlist reader
.subckt hh_core VDD VSS INP INN OUTP OUTN XP XN VCMX PH1 PH1B PH1E PH1EB PH2 PH2B
X1 XP ap sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X2 XP ap sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X3 XN an sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X5 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=12 w=12
Cw0 XP VSS 10e-15
Cw1 XN VSS 12e-15
Cw2 XN ap 3e-15
Cw3 ap VSS 20e-15
Cw4 an VSS 25e-15
.ends
.subckt hh_other A B
C1 A B 1e-12
.ends
