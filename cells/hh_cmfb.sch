v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hh_cmfb: switched-capacitor output common-mode feedback} 0 -220 0 0 0.6 0.6 {}
C {iopin.sym} 0 -50 2 0 {name=p1 lab=VDD}
C {iopin.sym} -160 400 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 200 0 0 {name=p3 lab=OUTP}
C {ipin.sym} 2800 200 2 0 {name=p4 lab=OUTN}
C {ipin.sym} 450 760 3 0 {name=p5 lab=VOCM}
C {ipin.sym} 950 760 3 0 {name=p6 lab=VCMB}
C {opin.sym} 1400 300 1 0 {name=p7 lab=VCMFB}
C {ipin.sym} -160 440 0 0 {name=p8 lab=PH1}
C {ipin.sym} -160 480 0 0 {name=p9 lab=PH1B}
C {ipin.sym} -160 520 0 0 {name=p10 lab=PH2}
C {ipin.sym} -160 560 0 0 {name=p11 lab=PH2B}
C {ipin.sym} -160 600 0 0 {name=p12 lab=PD}
C {ipin.sym} -160 640 0 0 {name=p13 lab=PDB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 1 0 {name=Csense_p model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {small against the load, top plate
on VCMFB} 660 130 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 1 0 {name=Crefresh_p model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {equal to Csense, halves the CM
error each cycle} 660 320 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 330 660 0 0 {name=Msocm_p_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {low-threshold gate, conducts mid-
rail at ss} 300 800 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 570 660 0 1 {name=Msocm_p_pmos
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 830 660 0 0 {name=Mscmb_p_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1070 660 0 1 {name=Mscmb_p_pmos
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 380 1 0 {name=Msout_p_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 520 1 1 {name=Msout_p_pmos
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 380 3 1 {name=Msfeedback_p_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 520 3 0 {name=Msfeedback_p_pmos
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 3 1 {name=Csense_n model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {small against the load, top plate
on VCMFB} 1940 130 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 400 3 1 {name=Crefresh_n model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {equal to Csense, halves the CM
error each cycle} 1940 320 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2470 660 0 1 {name=Msocm_n_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {low-threshold gate, conducts mid-
rail at ss} 2300 800 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2230 660 0 0 {name=Msocm_n_pmos
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1970 660 0 1 {name=Mscmb_n_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1730 660 0 0 {name=Mscmb_n_pmos
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 380 3 1 {name=Msout_n_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 520 3 0 {name=Msout_n_pmos
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 380 1 0 {name=Msfeedback_n_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 520 1 1 {name=Msfeedback_n_pmos
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1380 80 0 0 {name=Mpdfeedback
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {PD turns the sources off} 1480 60 0 0 0.18 0.18 {layer=8}
N 0 -50 2800 -50 {lab=VDD}
N 0 200 670 200 {lab=OUTP}
N 2800 200 2130 200 {lab=OUTN}
N 170 200 170 500 {lab=OUTP}
N 2630 200 2630 500 {lab=OUTN}
N 230 400 670 400 {lab=RAP}
N 2570 400 2130 400 {lab=RAN}
N 230 400 230 500 {lab=RAP}
N 2570 400 2570 500 {lab=RAN}
N 730 400 1170 400 {lab=RBP}
N 2070 400 1630 400 {lab=RBN}
N 730 200 1400 200 {lab=VCMFB}
N 2070 200 1400 200 {lab=VCMFB}
N 1230 200 1230 500 {lab=VCMFB}
N 1570 200 1570 500 {lab=VCMFB}
N 1170 400 1170 500 {lab=RBP}
N 1630 400 1630 500 {lab=RBN}
N 350 630 550 630 {lab=RAP}
N 2450 630 2250 630 {lab=RAN}
N 450 630 450 400 {lab=RAP}
N 2350 630 2350 400 {lab=RAN}
N 850 630 1050 630 {lab=RBP}
N 1950 630 1750 630 {lab=RBN}
N 950 630 950 400 {lab=RBP}
N 1850 630 1850 400 {lab=RBN}
N 350 690 550 690 {lab=VOCM}
N 2450 690 2250 690 {lab=VOCM}
N 450 690 450 760 {lab=VOCM}
N 2350 690 2350 760 {lab=VOCM}
N 850 690 1050 690 {lab=VCMB}
N 1950 690 1750 690 {lab=VCMB}
N 950 690 950 760 {lab=VCMB}
N 1850 690 1850 760 {lab=VCMB}
N 1400 110 1400 300 {lab=VCMFB}
N 1400 50 1400 -50 {lab=VDD}
N 200 360 200 340 {lab=PH2}
N 200 400 200 420 {lab=VSS}
N 2600 360 2600 340 {lab=PH2}
N 2600 400 2600 420 {lab=VSS}
N 200 540 200 560 {lab=PH2B}
N 200 500 200 480 {lab=VDD}
N 2600 540 2600 560 {lab=PH2B}
N 2600 500 2600 480 {lab=VDD}
N 1200 360 1200 340 {lab=PH2}
N 1200 400 1200 420 {lab=VSS}
N 1600 360 1600 340 {lab=PH2}
N 1600 400 1600 420 {lab=VSS}
N 1200 540 1200 560 {lab=PH2B}
N 1200 500 1200 480 {lab=VDD}
N 1600 540 1600 560 {lab=PH2B}
N 1600 500 1600 480 {lab=VDD}
N 310 660 290 660 {lab=PH1}
N 2490 660 2510 660 {lab=PH1}
N 590 660 610 660 {lab=PH1B}
N 2210 660 2190 660 {lab=PH1B}
N 810 660 790 660 {lab=PH1}
N 1990 660 2010 660 {lab=PH1}
N 1090 660 1110 660 {lab=PH1B}
N 1710 660 1690 660 {lab=PH1B}
N 1360 80 1340 80 {lab=PDB}
N 1400 80 1400 50 {lab=VDD}
C {lab_pin.sym} 2350 760 3 0 {name=l1 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 1850 760 3 0 {name=l2 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 200 340 2 0 {name=l3 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 200 420 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 340 2 0 {name=l5 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 2600 420 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 560 2 0 {name=l7 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 200 480 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 560 2 0 {name=l9 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 2600 480 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 340 2 0 {name=l11 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1200 420 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 340 2 0 {name=l13 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1600 420 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 560 2 0 {name=l15 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1200 480 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 560 2 0 {name=l17 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1600 480 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 290 660 0 0 {name=l19 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 350 660 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2510 660 2 0 {name=l21 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 2450 660 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 610 660 2 0 {name=l23 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 550 660 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2190 660 0 0 {name=l25 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 2250 660 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 790 660 0 0 {name=l27 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 850 660 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2010 660 2 0 {name=l29 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1950 660 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1110 660 2 0 {name=l31 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1050 660 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1690 660 0 0 {name=l33 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1750 660 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 80 0 0 {name=l35 sig_type=std_logic lab=PDB}
C {lab_wire.sym} 2350 400 0 0 {name=l36 sig_type=std_logic lab=RAN}
C {lab_wire.sym} 450 400 0 0 {name=l37 sig_type=std_logic lab=RAP}
C {lab_wire.sym} 1850 400 0 0 {name=l38 sig_type=std_logic lab=RBN}
C {lab_wire.sym} 950 400 0 0 {name=l39 sig_type=std_logic lab=RBP}
