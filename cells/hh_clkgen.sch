v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping clock generator} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 2 0 {name=p1 lab=VDD}
C {iopin.sym} 0 720 2 0 {name=p2 lab=VSS}
C {ipin.sym} 80 470 0 0 {name=p3 lab=CLK}
C {ipin.sym} 2440 470 0 0 {name=p4 lab=PD}
C {opin.sym} 860 2210 0 0 {name=p5 lab=PH1}
C {opin.sym} 1780 2210 0 0 {name=p6 lab=PH1B}
C {opin.sym} 1420 1310 0 0 {name=p7 lab=PH1E}
C {opin.sym} 1780 1310 0 0 {name=p8 lab=PH1EB}
C {opin.sym} 1420 3110 0 0 {name=p9 lab=PH2}
C {opin.sym} 1060 3110 0 0 {name=p10 lab=PH2B}
C {opin.sym} 2660 410 0 0 {name=p11 lab=PDB}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=Mclockinv_n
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
T {small, CLK has 50 ohm} 300 600 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=Mclockinv_p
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
T {p twice n, equal edges} 300 100 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2560 620 0 0 {name=Mpdinv_n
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
T {PDB gates only} 2660 600 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2560 120 0 0 {name=Mpdinv_p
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
T {p twice n, equal edges} 2660 100 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 1520 0 0 {name=Mnor1_n1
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
T {fast fall ends PH2} 160 1556 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 380 1520 0 0 {name=Mnor1_n2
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
T {fast fall ends PH2} 340 1556 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 560 1520 0 0 {name=Mnor1_n3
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
T {fast fall ends PH2} 520 1556 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 1020 0 0 {name=Mnor1_p1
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
T {3 in series, so wide} 300 1000 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 1140 0 0 {name=Mnor1_p2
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
T {3 in series, so wide} 300 1120 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 1260 0 0 {name=Mnor1_p3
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
T {3 in series, so wide} 300 1240 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 3220 0 0 {name=Mnor2_n1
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
T {fast fall ends PH1} 250 3200 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 380 3320 0 0 {name=Mnor2_n2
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
T {fast fall ends PH1} 340 3356 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 560 3320 0 0 {name=Mnor2_n3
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
T {fast fall ends PH1} 520 3356 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 2820 0 0 {name=Mnor2_p1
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
T {3 in series, so wide} 300 2800 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 2940 0 0 {name=Mnor2_p2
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
T {3 in series, so wide} 300 2920 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 3060 0 0 {name=Mnor2_p3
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
T {3 in series, so wide} 300 3040 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 960 1520 0 0 {name=Mph1epre_n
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
T {predriver, fanout 3} 1060 1500 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 960 1020 0 0 {name=Mph1epre_p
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
T {p twice n, equal edges} 1060 1000 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1520 0 0 {name=Mph1edrive_n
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
T {Mbottom gate, 0.2 pF} 1420 1500 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1020 0 0 {name=Mph1edrive_p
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
T {p twice n, equal edges} 1420 1000 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1520 0 0 {name=Mph1ebdrive_n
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
T {weak, PH1EB kick after PH1E} 1780 1500 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1020 0 0 {name=Mph1ebdrive_p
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
T {p twice n, equal edges} 1780 1000 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1520 0 0 {name=Mlead1_n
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
T {sets PH1E lead} 2260 1500 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1020 0 0 {name=Mlead1_p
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
T {sets PH1E lead} 2260 1000 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1520 0 0 {name=Mlead2_n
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
T {sets PH1E lead} 2620 1500 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1020 0 0 {name=Mlead2_p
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
T {sets PH1E lead} 2620 1000 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1520 0 0 {name=Mlead3_n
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
T {sets PH1E lead} 2980 1500 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2880 1020 0 0 {name=Mlead3_p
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
T {sets PH1E lead} 2980 1000 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3240 1520 0 0 {name=Mlead4_n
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
T {sets PH1E lead} 3340 1500 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3240 1020 0 0 {name=Mlead4_p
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
T {sets PH1E lead} 3340 1000 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1520 0 0 {name=Mlead5_n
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
T {sets PH1E lead} 3700 1500 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1020 0 0 {name=Mlead5_p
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
T {sets PH1E lead} 3700 1000 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3960 1520 0 0 {name=Mlead6_n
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
T {sets PH1E lead} 4060 1500 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3960 1020 0 0 {name=Mlead6_p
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
T {sets PH1E lead} 4060 1000 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4320 1520 0 0 {name=Mlead7_n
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
T {sets PH1E lead} 4420 1500 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4320 1020 0 0 {name=Mlead7_p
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
T {sets PH1E lead} 4420 1000 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4680 1520 0 0 {name=Mlead8_n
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
T {sets PH1E lead} 4780 1500 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4680 1020 0 0 {name=Mlead8_p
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
T {sets PH1E lead} 4780 1000 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 2420 0 0 {name=Mstretch_n1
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
T {OR of raw1 and its delayed copy} 160 2456 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 380 2420 0 0 {name=Mstretch_n2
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
T {OR of raw1 and its delayed copy} 400 2360 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 1920 0 0 {name=Mstretch_p1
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
T {2 in series, so wide} 300 1900 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 2040 0 0 {name=Mstretch_p2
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
T {2 in series, so wide} 300 2020 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 760 2420 0 0 {name=Mph1drive_n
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
T {input switches, OTA, CMFB} 860 2400 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 760 1920 0 0 {name=Mph1drive_p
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
T {p twice n, equal edges} 860 1900 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2420 0 0 {name=Mph1bpre_n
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
T {predriver, fanout 3} 1420 2400 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1920 0 0 {name=Mph1bpre_p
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
T {p twice n, equal edges} 1420 1900 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2420 0 0 {name=Mph1bdrive_n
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
T {PH1B lags PH1, heavy load} 1780 2400 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1920 0 0 {name=Mph1bdrive_p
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
T {p twice n, equal edges} 1780 1900 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 960 3320 0 0 {name=Mph2bdrive_n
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
T {PH2B leads PH2} 1060 3300 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 960 2820 0 0 {name=Mph2bdrive_p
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
T {p twice n, equal edges} 1060 2800 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3320 0 0 {name=Mph2drive_n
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
T {flip switches, CMFB} 1420 3300 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2820 0 0 {name=Mph2drive_p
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
T {p twice n, equal edges} 1420 2800 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2040 2420 0 0 {name=Mgap11_n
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
T {long, slows the PH2 rise at ff} 2140 2400 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2040 1920 0 0 {name=Mgap11_p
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
T {sets non-overlap} 2140 1900 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3320 0 0 {name=Mgap21_n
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
T {sets non-overlap} 1780 3300 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2820 0 0 {name=Mgap21_p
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
T {sets non-overlap} 1780 2800 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2040 3320 0 0 {name=Mgap22_n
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
T {sets non-overlap} 2140 3300 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2040 2820 0 0 {name=Mgap22_p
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
T {sets non-overlap} 2140 2800 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 560 620 0 0 {name=Mholddelay1_n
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
T {holds PH2 past the next stage's
sampling} 660 600 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 560 120 0 0 {name=Mholddelay1_p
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
T {holds PH2 past the next stage's
sampling} 660 100 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 920 620 0 0 {name=Mholddelay2_n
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
T {holds PH2 past the next stage's
sampling} 1020 600 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 920 120 0 0 {name=Mholddelay2_p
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
T {holds PH2 past the next stage's
sampling} 1020 100 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1280 620 0 0 {name=Mholddelay3_n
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
T {holds PH2 past the next stage's
sampling} 1380 600 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1280 120 0 0 {name=Mholddelay3_p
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
T {holds PH2 past the next stage's
sampling} 1380 100 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1640 620 0 0 {name=Mholddelay4_n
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
T {holds PH2 past the next stage's
sampling} 1740 600 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1640 120 0 0 {name=Mholddelay4_p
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
T {holds PH2 past the next stage's
sampling} 1740 100 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2000 620 0 0 {name=Mholddelay5_n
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
T {holds PH2 past the next stage's
sampling} 2100 600 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2000 120 0 0 {name=Mholddelay5_p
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
T {holds PH2 past the next stage's
sampling} 2100 100 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 3320 0 0 {name=Mnor2_n4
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
T {in series with CLK, delays only
the PH2 fall} 20 3356 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 560 2820 0 0 {name=Mnor2_p4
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
T {beside CLK, PH2 rises as before} 660 2800 0 0 0.18 0.18 {layer=8}
N 0 0 5200 0 {lab=VDD}
N 0 720 5200 720 {lab=VSS}
N 0 900 5200 900 {lab=VDD}
N 0 1620 5200 1620 {lab=VSS}
N 0 1800 5200 1800 {lab=VDD}
N 0 2520 5200 2520 {lab=VSS}
N 0 2700 5200 2700 {lab=VDD}
N 0 3420 5200 3420 {lab=VSS}
N 180 120 180 620 {lab=CLK}
N 220 150 220 590 {lab=clockb}
N 540 120 540 620 {lab=clockb}
N 580 150 580 590 {lab=hold1}
N 900 120 900 620 {lab=hold1}
N 940 150 940 590 {lab=hold2}
N 1260 120 1260 620 {lab=hold2}
N 1300 150 1300 590 {lab=hold3}
N 1620 120 1620 620 {lab=hold3}
N 1660 150 1660 590 {lab=hold4}
N 1980 120 1980 620 {lab=hold4}
N 2020 150 2020 590 {lab=clock_late}
N 2540 120 2540 620 {lab=PD}
N 2580 150 2580 590 {lab=PDB}
N 940 1020 940 1520 {lab=raw1}
N 980 1050 980 1490 {lab=early_b}
N 1300 1020 1300 1520 {lab=early_b}
N 1340 1050 1340 1490 {lab=PH1E}
N 1660 1020 1660 1520 {lab=PH1E}
N 1700 1050 1700 1490 {lab=PH1EB}
N 2140 1020 2140 1520 {lab=raw1}
N 2180 1050 2180 1490 {lab=lead1}
N 2500 1020 2500 1520 {lab=lead1}
N 2540 1050 2540 1490 {lab=lead2}
N 2860 1020 2860 1520 {lab=lead2}
N 2900 1050 2900 1490 {lab=lead3}
N 3220 1020 3220 1520 {lab=lead3}
N 3260 1050 3260 1490 {lab=lead4}
N 3580 1020 3580 1520 {lab=lead4}
N 3620 1050 3620 1490 {lab=lead5}
N 3940 1020 3940 1520 {lab=lead5}
N 3980 1050 3980 1490 {lab=lead6}
N 4300 1020 4300 1520 {lab=lead6}
N 4340 1050 4340 1490 {lab=lead7}
N 4660 1020 4660 1520 {lab=lead7}
N 4700 1050 4700 1490 {lab=raw1_late}
N 740 1920 740 2420 {lab=phase1_b}
N 780 1950 780 2390 {lab=PH1}
N 1300 1920 1300 2420 {lab=phase1_b}
N 1340 1950 1340 2390 {lab=phase1}
N 1660 1920 1660 2420 {lab=phase1}
N 1700 1950 1700 2390 {lab=PH1B}
N 2020 1920 2020 2420 {lab=PH1B}
N 2060 1950 2060 2390 {lab=late1}
N 940 2820 940 3320 {lab=raw2}
N 980 2850 980 3290 {lab=PH2B}
N 1300 2820 1300 3320 {lab=PH2B}
N 1340 2850 1340 3290 {lab=PH2}
N 1660 2820 1660 3320 {lab=PH2}
N 1700 2850 1700 3290 {lab=gap21}
N 2020 2820 2020 3320 {lab=gap21}
N 2060 2850 2060 3290 {lab=late2}
N 80 470 180 470 {lab=CLK}
N 220 470 540 470 {lab=clockb}
N 580 470 900 470 {lab=hold1}
N 940 470 1260 470 {lab=hold2}
N 1300 470 1620 470 {lab=hold3}
N 1660 470 1980 470 {lab=hold4}
N 2440 470 2540 470 {lab=PD}
N 2580 410 2660 410 {lab=PDB}
N 220 1290 220 1370 {lab=raw1}
N 220 1370 940 1370 {lab=raw1}
N 400 1370 400 1490 {lab=raw1}
N 580 1370 580 1490 {lab=raw1}
N 220 1490 220 1370 {lab=raw1}
N 980 1370 1300 1370 {lab=early_b}
N 1340 1370 1660 1370 {lab=PH1E}
N 1340 1310 1420 1310 {lab=PH1E}
N 1700 1310 1780 1310 {lab=PH1EB}
N 2180 1370 2500 1370 {lab=lead1}
N 2540 1370 2860 1370 {lab=lead2}
N 2900 1370 3220 1370 {lab=lead3}
N 3260 1370 3580 1370 {lab=lead4}
N 3620 1370 3940 1370 {lab=lead5}
N 3980 1370 4300 1370 {lab=lead6}
N 4340 1370 4660 1370 {lab=lead7}
N 220 2070 220 2270 {lab=phase1_b}
N 220 2270 740 2270 {lab=phase1_b}
N 400 2270 400 2390 {lab=phase1_b}
N 220 2390 220 2270 {lab=phase1_b}
N 780 2210 860 2210 {lab=PH1}
N 1340 2270 1660 2270 {lab=phase1}
N 1700 2270 2020 2270 {lab=PH1B}
N 1700 2210 1780 2210 {lab=PH1B}
N 220 3090 220 3190 {lab=raw2}
N 220 3170 940 3170 {lab=raw2}
N 400 3170 400 3290 {lab=raw2}
N 580 3170 580 3290 {lab=raw2}
N 220 2850 580 2850 {lab=nor2_s1}
N 220 3250 220 3290 {lab=nor2_sn}
N 980 3170 1300 3170 {lab=PH2B}
N 980 3110 1060 3110 {lab=PH2B}
N 1340 3170 1660 3170 {lab=PH2}
N 1340 3110 1420 3110 {lab=PH2}
N 1700 3170 2020 3170 {lab=gap21}
N 220 1110 220 1050 {lab=nor1_s1}
N 220 1230 220 1170 {lab=nor1_s2}
N 220 3030 220 2970 {lab=nor2_s2}
N 220 2010 220 1950 {lab=stretch_s1}
N 220 90 220 0 {lab=VDD}
N 580 90 580 0 {lab=VDD}
N 940 90 940 0 {lab=VDD}
N 1300 90 1300 0 {lab=VDD}
N 1660 90 1660 0 {lab=VDD}
N 2020 90 2020 0 {lab=VDD}
N 2580 90 2580 0 {lab=VDD}
N 220 990 220 900 {lab=VDD}
N 980 990 980 900 {lab=VDD}
N 1340 990 1340 900 {lab=VDD}
N 1700 990 1700 900 {lab=VDD}
N 2180 990 2180 900 {lab=VDD}
N 2540 990 2540 900 {lab=VDD}
N 2900 990 2900 900 {lab=VDD}
N 3260 990 3260 900 {lab=VDD}
N 3620 990 3620 900 {lab=VDD}
N 3980 990 3980 900 {lab=VDD}
N 4340 990 4340 900 {lab=VDD}
N 4700 990 4700 900 {lab=VDD}
N 220 1890 220 1800 {lab=VDD}
N 780 1890 780 1800 {lab=VDD}
N 1340 1890 1340 1800 {lab=VDD}
N 1700 1890 1700 1800 {lab=VDD}
N 2060 1890 2060 1800 {lab=VDD}
N 220 2790 220 2700 {lab=VDD}
N 580 2790 580 2700 {lab=VDD}
N 980 2790 980 2700 {lab=VDD}
N 1340 2790 1340 2700 {lab=VDD}
N 1700 2790 1700 2700 {lab=VDD}
N 2060 2790 2060 2700 {lab=VDD}
N 220 650 220 720 {lab=VSS}
N 580 650 580 720 {lab=VSS}
N 940 650 940 720 {lab=VSS}
N 1300 650 1300 720 {lab=VSS}
N 1660 650 1660 720 {lab=VSS}
N 2020 650 2020 720 {lab=VSS}
N 2580 650 2580 720 {lab=VSS}
N 220 1550 220 1620 {lab=VSS}
N 400 1550 400 1620 {lab=VSS}
N 580 1550 580 1620 {lab=VSS}
N 980 1550 980 1620 {lab=VSS}
N 1340 1550 1340 1620 {lab=VSS}
N 1700 1550 1700 1620 {lab=VSS}
N 2180 1550 2180 1620 {lab=VSS}
N 2540 1550 2540 1620 {lab=VSS}
N 2900 1550 2900 1620 {lab=VSS}
N 3260 1550 3260 1620 {lab=VSS}
N 3620 1550 3620 1620 {lab=VSS}
N 3980 1550 3980 1620 {lab=VSS}
N 4340 1550 4340 1620 {lab=VSS}
N 4700 1550 4700 1620 {lab=VSS}
N 220 2450 220 2520 {lab=VSS}
N 400 2450 400 2520 {lab=VSS}
N 780 2450 780 2520 {lab=VSS}
N 1340 2450 1340 2520 {lab=VSS}
N 1700 2450 1700 2520 {lab=VSS}
N 2060 2450 2060 2520 {lab=VSS}
N 220 3350 220 3420 {lab=VSS}
N 400 3350 400 3420 {lab=VSS}
N 580 3350 580 3420 {lab=VSS}
N 980 3350 980 3420 {lab=VSS}
N 1340 3350 1340 3420 {lab=VSS}
N 1700 3350 1700 3420 {lab=VSS}
N 2060 3350 2060 3420 {lab=VSS}
N 220 120 220 90 {lab=VDD}
N 220 620 220 650 {lab=VSS}
N 580 120 580 90 {lab=VDD}
N 580 620 580 650 {lab=VSS}
N 940 120 940 90 {lab=VDD}
N 940 620 940 650 {lab=VSS}
N 1300 120 1300 90 {lab=VDD}
N 1300 620 1300 650 {lab=VSS}
N 1660 120 1660 90 {lab=VDD}
N 1660 620 1660 650 {lab=VSS}
N 2020 120 2020 90 {lab=VDD}
N 2020 620 2020 650 {lab=VSS}
N 2580 120 2580 90 {lab=VDD}
N 2580 620 2580 650 {lab=VSS}
N 180 1020 160 1020 {lab=clockb}
N 220 1020 220 990 {lab=VDD}
N 180 1140 160 1140 {lab=PD}
N 180 1260 160 1260 {lab=late2}
N 180 1520 160 1520 {lab=clockb}
N 220 1520 220 1550 {lab=VSS}
N 360 1520 340 1520 {lab=PD}
N 400 1520 400 1550 {lab=VSS}
N 540 1520 520 1520 {lab=late2}
N 580 1520 580 1550 {lab=VSS}
N 980 1020 980 990 {lab=VDD}
N 980 1520 980 1550 {lab=VSS}
N 1340 1020 1340 990 {lab=VDD}
N 1340 1520 1340 1550 {lab=VSS}
N 1700 1020 1700 990 {lab=VDD}
N 1700 1520 1700 1550 {lab=VSS}
N 2180 1020 2180 990 {lab=VDD}
N 2180 1520 2180 1550 {lab=VSS}
N 2540 1020 2540 990 {lab=VDD}
N 2540 1520 2540 1550 {lab=VSS}
N 2900 1020 2900 990 {lab=VDD}
N 2900 1520 2900 1550 {lab=VSS}
N 3260 1020 3260 990 {lab=VDD}
N 3260 1520 3260 1550 {lab=VSS}
N 3620 1020 3620 990 {lab=VDD}
N 3620 1520 3620 1550 {lab=VSS}
N 3980 1020 3980 990 {lab=VDD}
N 3980 1520 3980 1550 {lab=VSS}
N 4340 1020 4340 990 {lab=VDD}
N 4340 1520 4340 1550 {lab=VSS}
N 4700 1020 4700 990 {lab=VDD}
N 4700 1520 4700 1550 {lab=VSS}
N 180 1920 160 1920 {lab=raw1}
N 220 1920 220 1890 {lab=VDD}
N 180 2040 160 2040 {lab=raw1_late}
N 180 2420 160 2420 {lab=raw1}
N 220 2420 220 2450 {lab=VSS}
N 360 2420 340 2420 {lab=raw1_late}
N 400 2420 400 2450 {lab=VSS}
N 780 1920 780 1890 {lab=VDD}
N 780 2420 780 2450 {lab=VSS}
N 1340 1920 1340 1890 {lab=VDD}
N 1340 2420 1340 2450 {lab=VSS}
N 1700 1920 1700 1890 {lab=VDD}
N 1700 2420 1700 2450 {lab=VSS}
N 2060 1920 2060 1890 {lab=VDD}
N 2060 2420 2060 2450 {lab=VSS}
N 180 2820 160 2820 {lab=CLK}
N 220 2820 220 2790 {lab=VDD}
N 540 2820 520 2820 {lab=clock_late}
N 580 2820 580 2790 {lab=VDD}
N 220 2910 220 2890 {lab=nor2_s1}
N 180 2940 160 2940 {lab=PD}
N 180 3060 160 3060 {lab=late1}
N 180 3220 160 3220 {lab=CLK}
N 180 3320 160 3320 {lab=clock_late}
N 220 3320 220 3350 {lab=VSS}
N 360 3320 340 3320 {lab=PD}
N 400 3320 400 3350 {lab=VSS}
N 540 3320 520 3320 {lab=late1}
N 580 3320 580 3350 {lab=VSS}
N 980 2820 980 2790 {lab=VDD}
N 980 3320 980 3350 {lab=VSS}
N 1340 2820 1340 2790 {lab=VDD}
N 1340 3320 1340 3350 {lab=VSS}
N 1700 2820 1700 2790 {lab=VDD}
N 1700 3320 1700 3350 {lab=VSS}
N 2060 2820 2060 2790 {lab=VDD}
N 2060 3320 2060 3350 {lab=VSS}
C {lab_pin.sym} 0 900 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1620 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1800 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 2520 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 2700 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 3420 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 1020 0 0 {name=l7 sig_type=std_logic lab=clockb}
C {lab_pin.sym} 160 1140 0 0 {name=l8 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 1140 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 1260 0 0 {name=l10 sig_type=std_logic lab=late2}
C {lab_pin.sym} 220 1260 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 1520 0 0 {name=l12 sig_type=std_logic lab=clockb}
C {lab_pin.sym} 340 1520 0 0 {name=l13 sig_type=std_logic lab=PD}
C {lab_pin.sym} 520 1520 0 0 {name=l14 sig_type=std_logic lab=late2}
C {lab_pin.sym} 160 1920 0 0 {name=l15 sig_type=std_logic lab=raw1}
C {lab_pin.sym} 160 2040 0 0 {name=l16 sig_type=std_logic lab=raw1_late}
C {lab_pin.sym} 220 2040 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 2420 0 0 {name=l18 sig_type=std_logic lab=raw1}
C {lab_pin.sym} 340 2420 0 0 {name=l19 sig_type=std_logic lab=raw1_late}
C {lab_pin.sym} 160 2820 0 0 {name=l20 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 520 2820 0 0 {name=l21 sig_type=std_logic lab=clock_late}
C {lab_pin.sym} 220 2890 2 0 {name=l22 sig_type=std_logic lab=nor2_s1}
C {lab_pin.sym} 160 2940 0 0 {name=l23 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 2940 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 3060 0 0 {name=l25 sig_type=std_logic lab=late1}
C {lab_pin.sym} 220 3060 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 3220 0 0 {name=l27 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 3220 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 3320 0 0 {name=l29 sig_type=std_logic lab=clock_late}
C {lab_pin.sym} 340 3320 0 0 {name=l30 sig_type=std_logic lab=PD}
C {lab_pin.sym} 520 3320 0 0 {name=l31 sig_type=std_logic lab=late1}
C {lab_wire.sym} 2020 370 1 0 {name=l32 sig_type=std_logic lab=clock_late}
C {lab_wire.sym} 380 470 0 0 {name=l33 sig_type=std_logic lab=clockb}
C {lab_wire.sym} 1140 1370 0 0 {name=l34 sig_type=std_logic lab=early_b}
C {lab_wire.sym} 1860 3170 0 0 {name=l35 sig_type=std_logic lab=gap21}
C {lab_wire.sym} 740 470 0 0 {name=l36 sig_type=std_logic lab=hold1}
C {lab_wire.sym} 1100 470 0 0 {name=l37 sig_type=std_logic lab=hold2}
C {lab_wire.sym} 1460 470 0 0 {name=l38 sig_type=std_logic lab=hold3}
C {lab_wire.sym} 1820 470 0 0 {name=l39 sig_type=std_logic lab=hold4}
C {lab_wire.sym} 2060 2170 1 0 {name=l40 sig_type=std_logic lab=late1}
C {lab_wire.sym} 2060 3070 1 0 {name=l41 sig_type=std_logic lab=late2}
C {lab_wire.sym} 2340 1370 0 0 {name=l42 sig_type=std_logic lab=lead1}
C {lab_wire.sym} 2700 1370 0 0 {name=l43 sig_type=std_logic lab=lead2}
C {lab_wire.sym} 3060 1370 0 0 {name=l44 sig_type=std_logic lab=lead3}
C {lab_wire.sym} 3420 1370 0 0 {name=l45 sig_type=std_logic lab=lead4}
C {lab_wire.sym} 3780 1370 0 0 {name=l46 sig_type=std_logic lab=lead5}
C {lab_wire.sym} 4140 1370 0 0 {name=l47 sig_type=std_logic lab=lead6}
C {lab_wire.sym} 4500 1370 0 0 {name=l48 sig_type=std_logic lab=lead7}
C {lab_wire.sym} 220 1080 1 0 {name=l49 sig_type=std_logic lab=nor1_s1}
C {lab_wire.sym} 220 1200 1 0 {name=l50 sig_type=std_logic lab=nor1_s2}
C {lab_wire.sym} 400 2850 0 0 {name=l51 sig_type=std_logic lab=nor2_s1}
C {lab_wire.sym} 220 3000 1 0 {name=l52 sig_type=std_logic lab=nor2_s2}
C {lab_wire.sym} 220 3270 1 0 {name=l53 sig_type=std_logic lab=nor2_sn}
C {lab_wire.sym} 1500 2270 0 0 {name=l54 sig_type=std_logic lab=phase1}
C {lab_wire.sym} 480 2270 0 0 {name=l55 sig_type=std_logic lab=phase1_b}
C {lab_wire.sym} 1300 2170 1 0 {name=l56 sig_type=std_logic lab=phase1_b}
C {lab_wire.sym} 580 1370 0 0 {name=l57 sig_type=std_logic lab=raw1}
C {lab_wire.sym} 2140 1270 1 0 {name=l58 sig_type=std_logic lab=raw1}
C {lab_wire.sym} 4700 1270 1 0 {name=l59 sig_type=std_logic lab=raw1_late}
C {lab_wire.sym} 580 3170 0 0 {name=l60 sig_type=std_logic lab=raw2}
C {lab_wire.sym} 220 1980 1 0 {name=l61 sig_type=std_logic lab=stretch_s1}
