v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling capacitors and bottom-plate switches} 60 -160 0 0 0.6 0.6 {}
C {iopin.sym} 60 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} 200 320 0 0 {name=p3 lab=AP}
C {iopin.sym} 1400 320 2 0 {name=p4 lab=AN}
C {iopin.sym} 430 100 3 0 {name=p5 lab=XP}
C {iopin.sym} 1170 100 3 0 {name=p6 lab=XN}
C {iopin.sym} 800 600 1 0 {name=p7 lab=VCMX}
C {ipin.sym} 800 140 1 0 {name=p8 lab=PH1E}
C {ipin.sym} 540 700 3 0 {name=p9 lab=PH1EB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 140 1 0 {name=Cs_p1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {unit of Cs, 297 fF} 330 165 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 260 1 0 {name=Cs_p2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {unit of Cs, 297 fF} 330 285 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 380 1 0 {name=Cs_p3 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {unit of Cs, 297 fF} 330 405 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 1 0 {name=Cs_p4 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {unit of Cs, 297 fF} 330 525 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 140 3 1 {name=Cs_n1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {unit of Cs, 297 fF} 1110 165 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 3 1 {name=Cs_n2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {unit of Cs, 297 fF} 1110 285 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 380 3 1 {name=Cs_n3 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {unit of Cs, 297 fF} 1110 405 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 3 1 {name=Cs_n4 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {unit of Cs, 297 fF} 1110 525 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 3 1 {name=Mbottom
W=74.4
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {under 30 ohm at VCMX + 0.1 V, ss 85 C} 720 250 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 720 420 0 1 {name=Mcm_p
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {carries common mode only, 1.6 kohm} 600 470 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 880 420 0 0 {name=Mcm_n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {carries common mode only, 1.6 kohm} 840 470 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 620 0 0 {name=Ccancel_p model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
T {PH1EB kick cancels the common-mode
step} 500 680 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 620 0 1 {name=Ccancel_n model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
T {PH1EB kick cancels the common-mode
step} 940 680 0 0 0.18 0.18 {layer=8}
N 370 140 370 500 {lab=AP}
N 1230 140 1230 500 {lab=AN}
N 430 100 430 140 {lab=XP}
N 1170 100 1170 140 {lab=XN}
N 200 320 370 320 {lab=AP}
N 1400 320 1230 320 {lab=AN}
N 430 140 430 500 {lab=XP}
N 1170 140 1170 500 {lab=XN}
N 430 220 770 220 {lab=XP}
N 1170 220 830 220 {lab=XN}
N 430 500 540 500 {lab=XP}
N 540 500 540 590 {lab=XP}
N 1170 500 1060 500 {lab=XN}
N 1060 500 1060 590 {lab=XN}
N 700 450 700 520 {lab=VCMX}
N 700 520 800 520 {lab=VCMX}
N 900 450 900 520 {lab=VCMX}
N 900 520 800 520 {lab=VCMX}
N 800 520 800 600 {lab=VCMX}
N 740 420 860 420 {lab=PH1E}
N 800 140 800 180 {lab=PH1E}
N 540 650 540 700 {lab=PH1EB}
N 1060 650 1060 700 {lab=PH1EB}
N 700 390 700 220 {lab=XP}
N 900 390 900 220 {lab=XN}
N 800 220 800 240 {lab=VSS}
C {lab_pin.sym} 1060 700 3 0 {name=l1 sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 800 240 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 420 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 420 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 800 420 0 0 {name=l5 sig_type=std_logic lab=PH1E}
