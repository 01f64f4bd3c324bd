v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping clock generator} 160 -120 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} 0 120 0 0 {name=p4 lab=PD}
C {opin.sym} 0 160 0 0 {name=p5 lab=PH1}
C {opin.sym} 0 200 0 0 {name=p6 lab=PH1B}
C {opin.sym} 0 240 0 0 {name=p7 lab=PH1E}
C {opin.sym} 0 280 0 0 {name=p8 lab=PH1EB}
C {opin.sym} 0 320 0 0 {name=p9 lab=PH2}
C {opin.sym} 0 360 0 0 {name=p10 lab=PH2B}
C {opin.sym} 0 400 0 0 {name=p11 lab=PDB}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mclockinv_n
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=clockb}
C {lab_pin.sym} 180 200 2 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {small, CLK has 50 ohm} 140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=Mclockinv_p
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 170 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 200 2 0 {name=l8 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 640 230 0 0 {name=l9 sig_type=std_logic lab=clockb}
C {lab_pin.sym} 640 200 0 0 {name=l10 sig_type=std_logic lab=VDD}
T {p twice n, equal edges} 560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=Mpdinv_n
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 170 0 0 {name=l13 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1020 200 2 0 {name=l14 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1060 230 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {PDB gates only} 980 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=Mpdinv_p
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 170 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 200 2 0 {name=l20 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1480 230 0 0 {name=l21 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1480 200 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {p twice n, equal edges} 1400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 200 0 0 {name=Mnor1_n1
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
C {lab_pin.sym} 1900 170 0 0 {name=l25 sig_type=std_logic lab=raw1}
C {lab_pin.sym} 1860 200 2 0 {name=l26 sig_type=std_logic lab=clockb}
C {lab_pin.sym} 1900 230 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {fast fall ends PH2} 1820 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=Mnor1_n2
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
C {lab_pin.sym} 2320 170 0 0 {name=l31 sig_type=std_logic lab=raw1}
C {lab_pin.sym} 2280 200 2 0 {name=l32 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2320 230 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 200 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {fast fall ends PH2} 2240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=Mnor1_n3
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
C {lab_pin.sym} 220 470 0 0 {name=l37 sig_type=std_logic lab=raw1}
C {lab_pin.sym} 180 500 2 0 {name=l38 sig_type=std_logic lab=late2}
C {lab_pin.sym} 220 530 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {fast fall ends PH2} 140 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 500 0 0 {name=Mnor1_p1
W=6
L=0.15
nf=2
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
C {lab_pin.sym} 640 470 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 500 2 0 {name=l44 sig_type=std_logic lab=clockb}
C {lab_pin.sym} 640 530 0 0 {name=l45 sig_type=std_logic lab=nor1_s1}
C {lab_pin.sym} 640 500 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {3 in series, so wide} 560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 500 0 0 {name=Mnor1_p2
W=6
L=0.15
nf=2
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
C {lab_pin.sym} 1060 470 0 0 {name=l49 sig_type=std_logic lab=nor1_s1}
C {lab_pin.sym} 1020 500 2 0 {name=l50 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1060 530 0 0 {name=l51 sig_type=std_logic lab=nor1_s2}
C {lab_pin.sym} 1060 500 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {3 in series, so wide} 980 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 500 0 0 {name=Mnor1_p3
W=6
L=0.15
nf=2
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
C {lab_pin.sym} 1480 470 0 0 {name=l55 sig_type=std_logic lab=nor1_s2}
C {lab_pin.sym} 1440 500 2 0 {name=l56 sig_type=std_logic lab=late2}
C {lab_pin.sym} 1480 530 0 0 {name=l57 sig_type=std_logic lab=raw1}
C {lab_pin.sym} 1480 500 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {3 in series, so wide} 1400 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 500 0 0 {name=Mnor2_n1
W=4
L=0.15
nf=2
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
C {lab_pin.sym} 1900 470 0 0 {name=l61 sig_type=std_logic lab=raw2}
C {lab_pin.sym} 1860 500 2 0 {name=l62 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1900 530 0 0 {name=l63 sig_type=std_logic lab=nor2_sn}
C {lab_pin.sym} 1900 500 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {fast fall ends PH1} 1820 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=Mnor2_n2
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
C {lab_pin.sym} 2320 470 0 0 {name=l67 sig_type=std_logic lab=raw2}
C {lab_pin.sym} 2280 500 2 0 {name=l68 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2320 530 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 500 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {fast fall ends PH1} 2240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=Mnor2_n3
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
C {lab_pin.sym} 220 770 0 0 {name=l73 sig_type=std_logic lab=raw2}
C {lab_pin.sym} 180 800 2 0 {name=l74 sig_type=std_logic lab=late1}
C {lab_pin.sym} 220 830 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {fast fall ends PH1} 140 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 800 0 0 {name=Mnor2_p1
W=6
L=0.15
nf=2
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
C {lab_pin.sym} 640 770 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 800 2 0 {name=l80 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 640 830 0 0 {name=l81 sig_type=std_logic lab=nor2_s1}
C {lab_pin.sym} 640 800 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {3 in series, so wide} 560 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=Mnor2_p2
W=6
L=0.15
nf=2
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
C {lab_pin.sym} 1060 770 0 0 {name=l85 sig_type=std_logic lab=nor2_s1}
C {lab_pin.sym} 1020 800 2 0 {name=l86 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1060 830 0 0 {name=l87 sig_type=std_logic lab=nor2_s2}
C {lab_pin.sym} 1060 800 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {3 in series, so wide} 980 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 800 0 0 {name=Mnor2_p3
W=6
L=0.15
nf=2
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
C {lab_pin.sym} 1480 770 0 0 {name=l91 sig_type=std_logic lab=nor2_s2}
C {lab_pin.sym} 1440 800 2 0 {name=l92 sig_type=std_logic lab=late1}
C {lab_pin.sym} 1480 830 0 0 {name=l93 sig_type=std_logic lab=raw2}
C {lab_pin.sym} 1480 800 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {3 in series, so wide} 1400 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 800 0 0 {name=Mph1epre_n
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
C {lab_pin.sym} 1900 770 0 0 {name=l97 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 1860 800 2 0 {name=l98 sig_type=std_logic lab=raw1}
C {lab_pin.sym} 1900 830 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 800 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {predriver, fanout 3} 1820 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 800 0 0 {name=Mph1epre_p
W=4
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
C {lab_pin.sym} 2320 770 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 800 2 0 {name=l104 sig_type=std_logic lab=raw1}
C {lab_pin.sym} 2320 830 0 0 {name=l105 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 2320 800 0 0 {name=l106 sig_type=std_logic lab=VDD}
T {p twice n, equal edges} 2240 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=Mph1edrive_n
W=6
L=0.15
nf=2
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
C {lab_pin.sym} 220 1070 0 0 {name=l109 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 180 1100 2 0 {name=l110 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 220 1130 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1100 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {Mbottom gate, 0.2 pF} 140 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1100 0 0 {name=Mph1edrive_p
W=12
L=0.15
nf=4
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
C {lab_pin.sym} 640 1070 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1100 2 0 {name=l116 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 640 1130 0 0 {name=l117 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 640 1100 0 0 {name=l118 sig_type=std_logic lab=VDD}
T {p twice n, equal edges} 560 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1100 0 0 {name=Mph1ebdrive_n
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1070 0 0 {name=l121 sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 1020 1100 2 0 {name=l122 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 1060 1130 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1100 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {weak, PH1EB kick after PH1E} 980 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1100 0 0 {name=Mph1ebdrive_p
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 1070 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1100 2 0 {name=l128 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 1480 1130 0 0 {name=l129 sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 1480 1100 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {p twice n, equal edges} 1400 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1100 0 0 {name=Mlead1_n
W=0.47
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
C {lab_pin.sym} 1900 1070 0 0 {name=l133 sig_type=std_logic lab=lead1}
C {lab_pin.sym} 1860 1100 2 0 {name=l134 sig_type=std_logic lab=raw1}
C {lab_pin.sym} 1900 1130 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1100 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {sets PH1E lead} 1820 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1100 0 0 {name=Mlead1_p
W=0.94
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
C {lab_pin.sym} 2320 1070 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 1100 2 0 {name=l140 sig_type=std_logic lab=raw1}
C {lab_pin.sym} 2320 1130 0 0 {name=l141 sig_type=std_logic lab=lead1}
C {lab_pin.sym} 2320 1100 0 0 {name=l142 sig_type=std_logic lab=VDD}
T {sets PH1E lead} 2240 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=Mlead2_n
W=0.47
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
C {lab_pin.sym} 220 1370 0 0 {name=l145 sig_type=std_logic lab=lead2}
C {lab_pin.sym} 180 1400 2 0 {name=l146 sig_type=std_logic lab=lead1}
C {lab_pin.sym} 220 1430 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1400 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {sets PH1E lead} 140 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1400 0 0 {name=Mlead2_p
W=0.94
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
C {lab_pin.sym} 640 1370 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1400 2 0 {name=l152 sig_type=std_logic lab=lead1}
C {lab_pin.sym} 640 1430 0 0 {name=l153 sig_type=std_logic lab=lead2}
C {lab_pin.sym} 640 1400 0 0 {name=l154 sig_type=std_logic lab=VDD}
T {sets PH1E lead} 560 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=Mlead3_n
W=0.47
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
C {lab_pin.sym} 1060 1370 0 0 {name=l157 sig_type=std_logic lab=lead3}
C {lab_pin.sym} 1020 1400 2 0 {name=l158 sig_type=std_logic lab=lead2}
C {lab_pin.sym} 1060 1430 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1400 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {sets PH1E lead} 980 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1400 0 0 {name=Mlead3_p
W=0.94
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
C {lab_pin.sym} 1480 1370 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1400 2 0 {name=l164 sig_type=std_logic lab=lead2}
C {lab_pin.sym} 1480 1430 0 0 {name=l165 sig_type=std_logic lab=lead3}
C {lab_pin.sym} 1480 1400 0 0 {name=l166 sig_type=std_logic lab=VDD}
T {sets PH1E lead} 1400 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1400 0 0 {name=Mlead4_n
W=0.47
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
C {lab_pin.sym} 1900 1370 0 0 {name=l169 sig_type=std_logic lab=lead4}
C {lab_pin.sym} 1860 1400 2 0 {name=l170 sig_type=std_logic lab=lead3}
C {lab_pin.sym} 1900 1430 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1400 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {sets PH1E lead} 1820 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1400 0 0 {name=Mlead4_p
W=0.94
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
C {lab_pin.sym} 2320 1370 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 1400 2 0 {name=l176 sig_type=std_logic lab=lead3}
C {lab_pin.sym} 2320 1430 0 0 {name=l177 sig_type=std_logic lab=lead4}
C {lab_pin.sym} 2320 1400 0 0 {name=l178 sig_type=std_logic lab=VDD}
T {sets PH1E lead} 2240 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=Mlead5_n
W=0.47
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
C {lab_pin.sym} 220 1670 0 0 {name=l181 sig_type=std_logic lab=lead5}
C {lab_pin.sym} 180 1700 2 0 {name=l182 sig_type=std_logic lab=lead4}
C {lab_pin.sym} 220 1730 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1700 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {sets PH1E lead} 140 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1700 0 0 {name=Mlead5_p
W=0.94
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
C {lab_pin.sym} 640 1670 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1700 2 0 {name=l188 sig_type=std_logic lab=lead4}
C {lab_pin.sym} 640 1730 0 0 {name=l189 sig_type=std_logic lab=lead5}
C {lab_pin.sym} 640 1700 0 0 {name=l190 sig_type=std_logic lab=VDD}
T {sets PH1E lead} 560 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1700 0 0 {name=Mlead6_n
W=0.47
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
C {lab_pin.sym} 1060 1670 0 0 {name=l193 sig_type=std_logic lab=lead6}
C {lab_pin.sym} 1020 1700 2 0 {name=l194 sig_type=std_logic lab=lead5}
C {lab_pin.sym} 1060 1730 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1700 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {sets PH1E lead} 980 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1700 0 0 {name=Mlead6_p
W=0.94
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
C {lab_pin.sym} 1480 1670 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1700 2 0 {name=l200 sig_type=std_logic lab=lead5}
C {lab_pin.sym} 1480 1730 0 0 {name=l201 sig_type=std_logic lab=lead6}
C {lab_pin.sym} 1480 1700 0 0 {name=l202 sig_type=std_logic lab=VDD}
T {sets PH1E lead} 1400 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1700 0 0 {name=Mlead7_n
W=0.47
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
C {lab_pin.sym} 1900 1670 0 0 {name=l205 sig_type=std_logic lab=lead7}
C {lab_pin.sym} 1860 1700 2 0 {name=l206 sig_type=std_logic lab=lead6}
C {lab_pin.sym} 1900 1730 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1700 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {sets PH1E lead} 1820 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1700 0 0 {name=Mlead7_p
W=0.94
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
C {lab_pin.sym} 2320 1670 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 1700 2 0 {name=l212 sig_type=std_logic lab=lead6}
C {lab_pin.sym} 2320 1730 0 0 {name=l213 sig_type=std_logic lab=lead7}
C {lab_pin.sym} 2320 1700 0 0 {name=l214 sig_type=std_logic lab=VDD}
T {sets PH1E lead} 2240 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=Mlead8_n
W=0.47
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
C {lab_pin.sym} 220 1970 0 0 {name=l217 sig_type=std_logic lab=raw1_late}
C {lab_pin.sym} 180 2000 2 0 {name=l218 sig_type=std_logic lab=lead7}
C {lab_pin.sym} 220 2030 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2000 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {sets PH1E lead} 140 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2000 0 0 {name=Mlead8_p
W=0.94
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
C {lab_pin.sym} 640 1970 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 2000 2 0 {name=l224 sig_type=std_logic lab=lead7}
C {lab_pin.sym} 640 2030 0 0 {name=l225 sig_type=std_logic lab=raw1_late}
C {lab_pin.sym} 640 2000 0 0 {name=l226 sig_type=std_logic lab=VDD}
T {sets PH1E lead} 560 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2000 0 0 {name=Mstretch_n1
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
C {lab_pin.sym} 1060 1970 0 0 {name=l229 sig_type=std_logic lab=phase1_b}
C {lab_pin.sym} 1020 2000 2 0 {name=l230 sig_type=std_logic lab=raw1}
C {lab_pin.sym} 1060 2030 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2000 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {OR of raw1 and its delayed copy} 980 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2000 0 0 {name=Mstretch_n2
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
C {lab_pin.sym} 1480 1970 0 0 {name=l235 sig_type=std_logic lab=phase1_b}
C {lab_pin.sym} 1440 2000 2 0 {name=l236 sig_type=std_logic lab=raw1_late}
C {lab_pin.sym} 1480 2030 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 2000 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {OR of raw1 and its delayed copy} 1400 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2000 0 0 {name=Mstretch_p1
W=6
L=0.15
nf=2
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
C {lab_pin.sym} 1900 1970 0 0 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 2000 2 0 {name=l242 sig_type=std_logic lab=raw1}
C {lab_pin.sym} 1900 2030 0 0 {name=l243 sig_type=std_logic lab=stretch_s1}
C {lab_pin.sym} 1900 2000 0 0 {name=l244 sig_type=std_logic lab=VDD}
T {2 in series, so wide} 1820 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2000 0 0 {name=Mstretch_p2
W=6
L=0.15
nf=2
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
C {lab_pin.sym} 2320 1970 0 0 {name=l247 sig_type=std_logic lab=stretch_s1}
C {lab_pin.sym} 2280 2000 2 0 {name=l248 sig_type=std_logic lab=raw1_late}
C {lab_pin.sym} 2320 2030 0 0 {name=l249 sig_type=std_logic lab=phase1_b}
C {lab_pin.sym} 2320 2000 0 0 {name=l250 sig_type=std_logic lab=VDD}
T {2 in series, so wide} 2240 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2300 0 0 {name=Mph1drive_n
W=4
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
C {lab_pin.sym} 220 2270 0 0 {name=l253 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 180 2300 2 0 {name=l254 sig_type=std_logic lab=phase1_b}
C {lab_pin.sym} 220 2330 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2300 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {input switches, OTA, CMFB} 140 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2300 0 0 {name=Mph1drive_p
W=10
L=0.15
nf=3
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
C {lab_pin.sym} 640 2270 0 0 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 2300 2 0 {name=l260 sig_type=std_logic lab=phase1_b}
C {lab_pin.sym} 640 2330 0 0 {name=l261 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 640 2300 0 0 {name=l262 sig_type=std_logic lab=VDD}
T {p twice n, equal edges} 560 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2300 0 0 {name=Mph1bpre_n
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
C {lab_pin.sym} 1060 2270 0 0 {name=l265 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 1020 2300 2 0 {name=l266 sig_type=std_logic lab=phase1_b}
C {lab_pin.sym} 1060 2330 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2300 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {predriver, fanout 3} 980 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2300 0 0 {name=Mph1bpre_p
W=4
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
C {lab_pin.sym} 1480 2270 0 0 {name=l271 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 2300 2 0 {name=l272 sig_type=std_logic lab=phase1_b}
C {lab_pin.sym} 1480 2330 0 0 {name=l273 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 1480 2300 0 0 {name=l274 sig_type=std_logic lab=VDD}
T {p twice n, equal edges} 1400 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2300 0 0 {name=Mph1bdrive_n
W=5
L=0.15
nf=2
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
C {lab_pin.sym} 1900 2270 0 0 {name=l277 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1860 2300 2 0 {name=l278 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 1900 2330 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 2300 0 0 {name=l280 sig_type=std_logic lab=VSS}
T {PH1B lags PH1, heavy load} 1820 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2300 0 0 {name=Mph1bdrive_p
W=10
L=0.15
nf=3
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
C {lab_pin.sym} 2320 2270 0 0 {name=l283 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 2300 2 0 {name=l284 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 2320 2330 0 0 {name=l285 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 2320 2300 0 0 {name=l286 sig_type=std_logic lab=VDD}
T {p twice n, equal edges} 2240 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2600 0 0 {name=Mph2bdrive_n
W=6
L=0.15
nf=2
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
C {lab_pin.sym} 220 2570 0 0 {name=l289 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 180 2600 2 0 {name=l290 sig_type=std_logic lab=raw2}
C {lab_pin.sym} 220 2630 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2600 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {PH2B leads PH2} 140 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2600 0 0 {name=Mph2bdrive_p
W=12
L=0.15
nf=4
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
C {lab_pin.sym} 640 2570 0 0 {name=l295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 2600 2 0 {name=l296 sig_type=std_logic lab=raw2}
C {lab_pin.sym} 640 2630 0 0 {name=l297 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 640 2600 0 0 {name=l298 sig_type=std_logic lab=VDD}
T {p twice n, equal edges} 560 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2600 0 0 {name=Mph2drive_n
W=6
L=0.15
nf=2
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
C {lab_pin.sym} 1060 2570 0 0 {name=l301 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1020 2600 2 0 {name=l302 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1060 2630 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2600 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {flip switches, CMFB} 980 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2600 0 0 {name=Mph2drive_p
W=12
L=0.15
nf=4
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
C {lab_pin.sym} 1480 2570 0 0 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 2600 2 0 {name=l308 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1480 2630 0 0 {name=l309 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1480 2600 0 0 {name=l310 sig_type=std_logic lab=VDD}
T {p twice n, equal edges} 1400 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2600 0 0 {name=Mgap11_n
W=0.42
L=0.7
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
C {lab_pin.sym} 1900 2570 0 0 {name=l313 sig_type=std_logic lab=late1}
C {lab_pin.sym} 1860 2600 2 0 {name=l314 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1900 2630 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 2600 0 0 {name=l316 sig_type=std_logic lab=VSS}
T {long, slows the PH2 rise at ff} 1820 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2600 0 0 {name=Mgap11_p
W=0.84
L=0.25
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
C {lab_pin.sym} 2320 2570 0 0 {name=l319 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 2600 2 0 {name=l320 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 2320 2630 0 0 {name=l321 sig_type=std_logic lab=late1}
C {lab_pin.sym} 2320 2600 0 0 {name=l322 sig_type=std_logic lab=VDD}
T {sets non-overlap} 2240 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2900 0 0 {name=Mgap21_n
W=0.42
L=0.3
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
C {lab_pin.sym} 220 2870 0 0 {name=l325 sig_type=std_logic lab=gap21}
C {lab_pin.sym} 180 2900 2 0 {name=l326 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 220 2930 0 0 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2900 0 0 {name=l328 sig_type=std_logic lab=VSS}
T {sets non-overlap} 140 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2900 0 0 {name=Mgap21_p
W=0.84
L=0.3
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
C {lab_pin.sym} 640 2870 0 0 {name=l331 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 2900 2 0 {name=l332 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 640 2930 0 0 {name=l333 sig_type=std_logic lab=gap21}
C {lab_pin.sym} 640 2900 0 0 {name=l334 sig_type=std_logic lab=VDD}
T {sets non-overlap} 560 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2900 0 0 {name=Mgap22_n
W=0.42
L=0.3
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
C {lab_pin.sym} 1060 2870 0 0 {name=l337 sig_type=std_logic lab=late2}
C {lab_pin.sym} 1020 2900 2 0 {name=l338 sig_type=std_logic lab=gap21}
C {lab_pin.sym} 1060 2930 0 0 {name=l339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2900 0 0 {name=l340 sig_type=std_logic lab=VSS}
T {sets non-overlap} 980 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2900 0 0 {name=Mgap22_p
W=0.84
L=0.3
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
C {lab_pin.sym} 1480 2870 0 0 {name=l343 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 2900 2 0 {name=l344 sig_type=std_logic lab=gap21}
C {lab_pin.sym} 1480 2930 0 0 {name=l345 sig_type=std_logic lab=late2}
C {lab_pin.sym} 1480 2900 0 0 {name=l346 sig_type=std_logic lab=VDD}
T {sets non-overlap} 1400 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3200 0 0 {name=Mholddelay1_n
W=0.42
L=0.3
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
C {lab_pin.sym} 220 3170 0 0 {name=l347 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 180 3200 2 0 {name=l348 sig_type=std_logic lab=clockb}
C {lab_pin.sym} 220 3230 0 0 {name=l349 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3200 0 0 {name=l350 sig_type=std_logic lab=VSS}
T {holds PH2 past the next stage's sampling} 140 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 3200 0 0 {name=Mholddelay1_p
W=0.84
L=0.3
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
C {lab_pin.sym} 640 3170 0 0 {name=l351 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 3200 2 0 {name=l352 sig_type=std_logic lab=clockb}
C {lab_pin.sym} 640 3230 0 0 {name=l353 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 640 3200 0 0 {name=l354 sig_type=std_logic lab=VDD}
T {holds PH2 past the next stage's sampling} 560 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3200 0 0 {name=Mholddelay2_n
W=0.42
L=0.3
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
C {lab_pin.sym} 1060 3170 0 0 {name=l355 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 1020 3200 2 0 {name=l356 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 1060 3230 0 0 {name=l357 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 3200 0 0 {name=l358 sig_type=std_logic lab=VSS}
T {holds PH2 past the next stage's sampling} 980 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3200 0 0 {name=Mholddelay2_p
W=0.84
L=0.3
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
C {lab_pin.sym} 1480 3170 0 0 {name=l359 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 3200 2 0 {name=l360 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 1480 3230 0 0 {name=l361 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 1480 3200 0 0 {name=l362 sig_type=std_logic lab=VDD}
T {holds PH2 past the next stage's sampling} 1400 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3200 0 0 {name=Mholddelay3_n
W=0.42
L=0.3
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
C {lab_pin.sym} 1900 3170 0 0 {name=l363 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 1860 3200 2 0 {name=l364 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 1900 3230 0 0 {name=l365 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 3200 0 0 {name=l366 sig_type=std_logic lab=VSS}
T {holds PH2 past the next stage's sampling} 1820 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 3200 0 0 {name=Mholddelay3_p
W=0.84
L=0.3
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
C {lab_pin.sym} 2320 3170 0 0 {name=l367 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 3200 2 0 {name=l368 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 2320 3230 0 0 {name=l369 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 2320 3200 0 0 {name=l370 sig_type=std_logic lab=VDD}
T {holds PH2 past the next stage's sampling} 2240 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3500 0 0 {name=Mholddelay4_n
W=0.42
L=0.3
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
C {lab_pin.sym} 220 3470 0 0 {name=l371 sig_type=std_logic lab=hold4}
C {lab_pin.sym} 180 3500 2 0 {name=l372 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 220 3530 0 0 {name=l373 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3500 0 0 {name=l374 sig_type=std_logic lab=VSS}
T {holds PH2 past the next stage's sampling} 140 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 3500 0 0 {name=Mholddelay4_p
W=0.84
L=0.3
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
C {lab_pin.sym} 640 3470 0 0 {name=l375 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 3500 2 0 {name=l376 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 640 3530 0 0 {name=l377 sig_type=std_logic lab=hold4}
C {lab_pin.sym} 640 3500 0 0 {name=l378 sig_type=std_logic lab=VDD}
T {holds PH2 past the next stage's sampling} 560 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3500 0 0 {name=Mholddelay5_n
W=0.42
L=0.3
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
C {lab_pin.sym} 1060 3470 0 0 {name=l379 sig_type=std_logic lab=clock_late}
C {lab_pin.sym} 1020 3500 2 0 {name=l380 sig_type=std_logic lab=hold4}
C {lab_pin.sym} 1060 3530 0 0 {name=l381 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 3500 0 0 {name=l382 sig_type=std_logic lab=VSS}
T {holds PH2 past the next stage's sampling} 980 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3500 0 0 {name=Mholddelay5_p
W=0.84
L=0.3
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
C {lab_pin.sym} 1480 3470 0 0 {name=l383 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 3500 2 0 {name=l384 sig_type=std_logic lab=hold4}
C {lab_pin.sym} 1480 3530 0 0 {name=l385 sig_type=std_logic lab=clock_late}
C {lab_pin.sym} 1480 3500 0 0 {name=l386 sig_type=std_logic lab=VDD}
T {holds PH2 past the next stage's sampling} 1400 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3800 0 0 {name=Mnor2_n4
W=4
L=0.15
nf=2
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
C {lab_pin.sym} 220 3770 0 0 {name=l387 sig_type=std_logic lab=nor2_sn}
C {lab_pin.sym} 180 3800 2 0 {name=l388 sig_type=std_logic lab=clock_late}
C {lab_pin.sym} 220 3830 0 0 {name=l389 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3800 0 0 {name=l390 sig_type=std_logic lab=VSS}
T {in series with CLK, delays only the PH2 fall} 140 3860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 3800 0 0 {name=Mnor2_p4
W=6
L=0.15
nf=2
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
C {lab_pin.sym} 640 3770 0 0 {name=l391 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 3800 2 0 {name=l392 sig_type=std_logic lab=clock_late}
C {lab_pin.sym} 640 3830 0 0 {name=l393 sig_type=std_logic lab=nor2_s1}
C {lab_pin.sym} 640 3800 0 0 {name=l394 sig_type=std_logic lab=VDD}
T {beside CLK, PH2 rises as before} 560 3860 0 0 0.2 0.2 {}
