v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hh_ota: two-stage Miller OTA, telescopic PMOS-input first stage} 300 -160 0 0 0.6 0.6 {}
C {iopin.sym} 300 0 2 0 {name=p1 lab=VDD}
C {iopin.sym} 300 840 2 0 {name=p2 lab=VSS}
C {ipin.sym} 1100 260 0 0 {name=p3 lab=XP}
C {ipin.sym} 1700 260 2 0 {name=p4 lab=XN}
C {opin.sym} 2400 550 0 0 {name=p5 lab=OUTP}
C {opin.sym} 400 550 2 0 {name=p6 lab=OUTN}
C {ipin.sym} 240 100 0 0 {name=p7 lab=VCMFB}
C {ipin.sym} 240 140 0 0 {name=p8 lab=VCMO1}
C {ipin.sym} 1280 120 0 0 {name=p9 lab=VBP}
C {ipin.sym} 1100 400 0 0 {name=p10 lab=VBPC}
C {ipin.sym} 1100 560 0 0 {name=p11 lab=VBNC}
C {ipin.sym} 240 180 0 0 {name=p12 lab=VBN}
C {ipin.sym} 240 220 0 0 {name=p13 lab=PH1}
C {ipin.sym} 240 260 0 0 {name=p14 lab=PH1B}
C {ipin.sym} 240 300 0 0 {name=p15 lab=PD}
C {ipin.sym} 240 340 0 0 {name=p16 lab=PDB}
C {opin.sym} 780 450 2 0 {name=p17 lab=FP}
C {opin.sym} 2020 450 0 0 {name=p18 lab=FN}
C {ipin.sym} 700 700 2 0 {name=p19 lab=GATEP}
C {ipin.sym} 2100 700 0 0 {name=p20 lab=GATEN}
C {sky130_fd_pr/pfet_01v8.sym} 1380 120 0 0 {name=Mtail
W=748.32
L=0.5
nf=48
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
T {wide for a low vdsat over the hold
input range} 1480 100 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=Minput_p
W=88.56
L=0.3
nf=18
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
T {well on VDD, the body effect gives
room at the low end of the hold range} 1160 300 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=Mpcasc_p
W=329
L=0.35
nf=28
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
T {low threshold so VBPC stays above
ground at ss} 1160 440 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=Mncasc_p
W=32.22
L=0.3
nf=6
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
T {telescopic gain} 1160 600 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=Mload_p
W=25.32
L=1.5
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
T {high vdsat halves its noise, long
for low 1/f, gate from the first-
stage CM loop} 1160 740 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1600 260 0 1 {name=Minput_n
W=88.56
L=0.3
nf=18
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
T {well on VDD, the body effect gives
room at the low end of the hold range} 1560 300 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 1 {name=Mpcasc_n
W=329
L=0.35
nf=28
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
T {low threshold so VBPC stays above
ground at ss} 1560 440 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1600 560 0 1 {name=Mncasc_n
W=32.22
L=0.3
nf=6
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
T {telescopic gain} 1560 600 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 1 {name=Mload_n
W=25.32
L=1.5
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
T {high vdsat halves its noise, long
for low 1/f, gate from the first-
stage CM loop} 1560 740 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 1 {name=Mdrive_p
W=156
L=0.4
nf=30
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
T {gm2 sets the second pole} 560 740 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 1 {name=Msource_p
W=168.9
L=0.35
nf=30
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
T {high vdsat for low noise, output
CM loop acts here only} 560 440 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 480 0 0 {name=Mnull_p
W=280
L=0.35
nf=28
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
T {triode, overdrive copied from
Mrzbias so Rz follows 1/gm2,
Rz near 2.3/gm2 so its zero
faces the large CL} 860 520 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 600 0 0 {name=Cmiller_p model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
T {sets GBW and the first-stage noise} 880 640 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=Mdrive_n
W=156
L=0.4
nf=30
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
T {gm2 sets the second pole} 2160 740 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=Msource_n
W=168.9
L=0.35
nf=30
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
T {high vdsat for low noise, output
CM loop acts here only} 2160 440 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 480 0 1 {name=Mnull_n
W=280
L=0.35
nf=28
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
T {triode, overdrive copied from
Mrzbias so Rz follows 1/gm2,
Rz near 2.3/gm2 so its zero
faces the large CL} 1860 520 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 600 0 1 {name=Cmiller_n model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
T {sets GBW and the first-stage noise} 1840 640 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 300 1340 0 0 {name=Msense_p
W=1.35
L=0.4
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
T {Mdrive density, senses the FP and
FN mean} 260 1380 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 520 1340 0 1 {name=Msense_n
W=1.35
L=0.4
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
T {Mdrive density} 480 1380 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 400 1160 0 1 {name=Mcmdiode
W=4
L=0.5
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
T {sense current mirror} 360 1200 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 600 1160 0 0 {name=Mcmmirror
W=4
L=0.5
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
T {adds the sense current to LG} 560 1200 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 680 1500 0 0 {name=Mcmref
W=2.7
L=0.4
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
T {removes the current of both senses
at VCMO1} 640 1540 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 880 1160 0 0 {name=Mcmsource
W=74.84
L=0.5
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
T {one tenth of Mtail} 840 1200 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 780 1300 0 0 {name=Mcmcopy_p
W=8.86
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
T {input pair copy, CMT follows TAIL
so Mcmsource matches Mtail} 740 1340 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1300 0 1 {name=Mcmcopy_n
W=8.86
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
C {sky130_fd_pr/nfet_01v8.sym} 1160 1440 0 1 {name=Mloadcasc
W=6.44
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
T {Mncasc density, Mloaddiode sees
the Mload drain voltage} 1120 1480 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1580 0 0 {name=Mloaddiode
W=5.06
L=1.5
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
T {1:5 to Mload, low impedance keeps
the CM loop stable} 1120 1620 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1160 0 0 {name=Mrzsource
W=67.5
L=0.5
nf=6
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
T {feeds the Rz replica} 1460 1200 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1340 0 0 {name=Mrzref
W=2.7
L=0.4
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
T {Mdrive density, RZS copies FP} 1660 1380 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1300 0 0 {name=Mrzbias
W=10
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
T {overdrive copied by Mnull} 1460 1340 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1460 0 0 {name=Mrzsink
W=64
L=1
nf=8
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
T {40 uA at one eighth of the VBN
density, low vdsat under RZG} 1460 1500 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 410 3 1 {name=Mequal_n
W=10
L=0.15
nf=2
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
T {low threshold, conducts at VCMO1
at ss} 1440 350 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 550 3 0 {name=Mequal_p
W=10
L=0.35
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 2250 1160 0 0 {name=Mpdfeedback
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
T {PD turns the sources off} 2210 1200 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 1 {name=Mpdgate_p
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
T {PD turns the drivers off} 960 740 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=Mpdgate_n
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
C {sky130_fd_pr/nfet_01v8.sym} 880 1500 0 0 {name=Mpdload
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 700 0 0 {name=Cload_p model=cap_mim_m3_1 W=45.2 L=45.2 MF=1 spiceprefix=X}
T {output-stage noise falls as 1/CL} 2450 680 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 700 0 0 {name=Cload_n model=cap_mim_m3_1 W=45.2 L=45.2 MF=1 spiceprefix=X}
T {output-stage noise falls as 1/CL} 202 680 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1160 0 0 {name=Mrzsinksource
W=11.25
L=0.5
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
T {10 uA} 1920 1200 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1460 0 0 {name=Mrzsinkdiode
W=16
L=1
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
T {one eighth of the VBN density} 1920 1500 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 1300 0 0 {name=Mrzsinklevel
W=40
L=0.15
nf=4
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
T {low threshold, holds Mrzsinkdiode
near the drain voltage of Mrzsink} 1920 1340 0 0 0.18 0.18 {layer=8}
T {FP, FN and GATEP, GATEN are joined in hastyhold; the loop
bench breaks the first-stage CM loop between them} 300 960 0 0 0.2 0.2 {}
N 300 0 2500 0 {lab=VDD}
N 300 840 2500 840 {lab=VSS}
N 300 1040 2500 1040 {lab=VDD}
N 300 1680 2500 1680 {lab=VSS}
N 1400 150 1400 190 {lab=TAIL}
N 1220 190 1580 190 {lab=TAIL}
N 1220 190 1220 230 {lab=TAIL}
N 1580 190 1580 230 {lab=TAIL}
N 1220 290 1220 370 {lab=DP}
N 1580 290 1580 370 {lab=DN}
N 1220 430 1220 530 {lab=FP}
N 1580 430 1580 530 {lab=FN}
N 1220 590 1220 670 {lab=SP}
N 1580 590 1580 670 {lab=SN}
N 1220 430 1370 430 {lab=FP}
N 1580 430 1430 430 {lab=FN}
N 1220 530 1370 530 {lab=FP}
N 1580 530 1430 530 {lab=FN}
N 920 510 920 570 {lab=ZP}
N 1880 510 1880 570 {lab=ZN}
N 920 450 1220 450 {lab=FP}
N 1880 450 1580 450 {lab=FN}
N 920 450 780 450 {lab=FP}
N 1880 450 2020 450 {lab=FN}
N 580 430 580 670 {lab=OUTN}
N 2220 430 2220 670 {lab=OUTP}
N 920 630 580 630 {lab=OUTN}
N 1880 630 2220 630 {lab=OUTP}
N 450 670 580 670 {lab=OUTN}
N 2350 670 2220 670 {lab=OUTP}
N 580 550 400 550 {lab=OUTN}
N 2220 550 2400 550 {lab=OUTP}
N 620 700 700 700 {lab=GATEP}
N 2180 700 2100 700 {lab=GATEN}
N 1180 260 1100 260 {lab=XP}
N 1620 260 1700 260 {lab=XN}
N 1180 400 1100 400 {lab=VBPC}
N 1180 560 1100 560 {lab=VBNC}
N 1360 120 1280 120 {lab=VBP}
N 980 670 980 450 {lab=FP}
N 1820 670 1820 450 {lab=FN}
N 1400 90 1400 0 {lab=VDD}
N 580 370 580 0 {lab=VDD}
N 2220 370 2220 0 {lab=VDD}
N 380 1130 380 1040 {lab=VDD}
N 620 1130 620 1040 {lab=VDD}
N 900 1130 900 1040 {lab=VDD}
N 1520 1130 1520 1040 {lab=VDD}
N 1980 1130 1980 1040 {lab=VDD}
N 2270 1130 2270 1040 {lab=VDD}
N 1220 730 1220 840 {lab=VSS}
N 1580 730 1580 840 {lab=VSS}
N 980 730 980 840 {lab=VSS}
N 1820 730 1820 840 {lab=VSS}
N 580 730 580 840 {lab=VSS}
N 2220 730 2220 840 {lab=VSS}
N 450 730 450 840 {lab=VSS}
N 2350 730 2350 840 {lab=VSS}
N 320 1370 320 1680 {lab=VSS}
N 500 1370 320 1370 {lab=VSS}
N 700 1530 700 1680 {lab=VSS}
N 900 1530 900 1680 {lab=VSS}
N 1180 1610 1180 1680 {lab=VSS}
N 1520 1490 1520 1680 {lab=VSS}
N 1720 1370 1720 1680 {lab=VSS}
N 1980 1490 1980 1680 {lab=VSS}
N 380 1190 420 1190 {lab=CMS}
N 420 1190 420 1160 {lab=CMS}
N 580 1160 420 1160 {lab=CMS}
N 500 1310 500 1160 {lab=CMS}
N 320 1310 500 1310 {lab=CMS}
N 800 1270 800 1190 {lab=CMT}
N 800 1190 900 1190 {lab=CMT}
N 1000 1270 1000 1190 {lab=CMT}
N 1000 1190 900 1190 {lab=CMT}
N 1180 1550 1180 1470 {lab=LGD}
N 1180 1470 1140 1470 {lab=LGD}
N 1520 1270 1520 1190 {lab=RZS}
N 1680 1340 1680 1270 {lab=RZS}
N 1680 1270 1520 1270 {lab=RZS}
N 1720 1310 1680 1310 {lab=RZS}
N 1520 1330 1480 1330 {lab=RZG}
N 1480 1330 1480 1300 {lab=RZG}
N 1520 1430 1520 1330 {lab=RZG}
N 1980 1430 1980 1330 {lab=RZX}
N 1980 1270 1980 1190 {lab=RZN}
N 1940 1300 1940 1270 {lab=RZN}
N 1940 1270 1980 1270 {lab=RZN}
N 1940 1460 1940 1300 {lab=RZN}
N 800 1330 620 1330 {lab=LG}
N 620 1330 620 1190 {lab=LG}
N 700 1470 700 1330 {lab=LG}
N 1000 1330 800 1330 {lab=LG}
N 900 1470 900 1330 {lab=LG}
N 1140 1410 1140 1330 {lab=LG}
N 1140 1330 1000 1330 {lab=LG}
N 1140 1580 1000 1580 {lab=LG}
N 1000 1580 1000 1330 {lab=LG}
N 1400 120 1400 90 {lab=VDD}
N 1620 400 1640 400 {lab=VBPC}
N 1620 560 1640 560 {lab=VBNC}
N 1180 700 1160 700 {lab=LG}
N 1220 700 1220 730 {lab=VSS}
N 1620 700 1640 700 {lab=LG}
N 1580 700 1580 730 {lab=VSS}
N 1400 390 1400 370 {lab=PH1}
N 1400 430 1400 450 {lab=VSS}
N 1400 570 1400 590 {lab=PH1B}
N 1400 530 1400 510 {lab=VDD}
N 880 480 860 480 {lab=RZG}
N 920 480 920 450 {lab=FP}
N 1920 480 1940 480 {lab=RZG}
N 1880 480 1880 450 {lab=FN}
N 1020 700 1040 700 {lab=PD}
N 980 700 980 730 {lab=VSS}
N 1780 700 1760 700 {lab=PD}
N 1820 700 1820 730 {lab=VSS}
N 620 400 640 400 {lab=VCMFB}
N 580 400 580 370 {lab=VDD}
N 2180 400 2160 400 {lab=VCMFB}
N 2220 400 2220 370 {lab=VDD}
N 580 700 580 730 {lab=VSS}
N 2220 700 2220 730 {lab=VSS}
N 380 1160 380 1130 {lab=VDD}
N 620 1160 620 1130 {lab=VDD}
N 280 1340 260 1340 {lab=GATEP}
N 320 1340 320 1370 {lab=VSS}
N 540 1340 560 1340 {lab=GATEN}
N 500 1340 500 1370 {lab=VSS}
N 860 1160 840 1160 {lab=VBP}
N 900 1160 900 1130 {lab=VDD}
N 760 1300 740 1300 {lab=XP}
N 1040 1300 1060 1300 {lab=XN}
N 660 1500 640 1500 {lab=VCMO1}
N 700 1500 700 1530 {lab=VSS}
N 860 1500 840 1500 {lab=PD}
N 900 1500 900 1530 {lab=VSS}
N 1180 1440 1200 1440 {lab=VBNC}
N 1180 1580 1180 1610 {lab=VSS}
N 1480 1160 1460 1160 {lab=VBP}
N 1520 1160 1520 1130 {lab=VDD}
N 1520 1300 1520 1270 {lab=RZS}
N 1480 1460 1460 1460 {lab=RZN}
N 1520 1460 1520 1490 {lab=VSS}
N 1720 1340 1720 1370 {lab=VSS}
N 1940 1160 1920 1160 {lab=VBP}
N 1980 1160 1980 1130 {lab=VDD}
N 1980 1460 1980 1490 {lab=VSS}
N 2230 1160 2210 1160 {lab=PDB}
N 2270 1190 2270 1210 {lab=VCMFB}
N 2270 1160 2270 1130 {lab=VDD}
C {lab_pin.sym} 300 1040 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1680 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 400 2 0 {name=l4 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1580 400 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 560 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 560 2 0 {name=l7 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1580 560 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 700 0 0 {name=l9 sig_type=std_logic lab=LG}
C {lab_pin.sym} 1640 700 2 0 {name=l10 sig_type=std_logic lab=LG}
C {lab_pin.sym} 1400 370 2 0 {name=l11 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1400 450 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 590 2 0 {name=l13 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1400 510 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 480 0 0 {name=l15 sig_type=std_logic lab=RZG}
C {lab_pin.sym} 1940 480 2 0 {name=l16 sig_type=std_logic lab=RZG}
C {lab_pin.sym} 1040 700 2 0 {name=l17 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1760 700 0 0 {name=l18 sig_type=std_logic lab=PD}
C {lab_pin.sym} 640 400 2 0 {name=l19 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 2160 400 0 0 {name=l20 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 260 1340 0 0 {name=l21 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 560 1340 2 0 {name=l22 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 840 1160 0 0 {name=l23 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 740 1300 0 0 {name=l24 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1060 1300 2 0 {name=l25 sig_type=std_logic lab=XN}
C {lab_pin.sym} 640 1500 0 0 {name=l26 sig_type=std_logic lab=VCMO1}
C {lab_pin.sym} 840 1500 0 0 {name=l27 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1200 1440 2 0 {name=l28 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1140 1440 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1160 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1460 1460 0 0 {name=l31 sig_type=std_logic lab=RZN}
C {lab_pin.sym} 1920 1160 0 0 {name=l32 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1980 1300 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2210 1160 0 0 {name=l34 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2270 1210 2 0 {name=l35 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 1220 260 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 260 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1300 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 1300 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 410 1310 0 0 {name=l36 sig_type=std_logic lab=CMS}
C {lab_wire.sym} 850 1190 0 0 {name=l37 sig_type=std_logic lab=CMT}
C {lab_wire.sym} 1580 330 1 0 {name=l38 sig_type=std_logic lab=DN}
C {lab_wire.sym} 1220 330 1 0 {name=l39 sig_type=std_logic lab=DP}
C {lab_wire.sym} 900 1330 0 0 {name=l40 sig_type=std_logic lab=LG}
C {lab_wire.sym} 1160 1470 0 0 {name=l41 sig_type=std_logic lab=LGD}
C {lab_wire.sym} 1500 1330 0 0 {name=l42 sig_type=std_logic lab=RZG}
C {lab_wire.sym} 1960 1270 0 0 {name=l43 sig_type=std_logic lab=RZN}
C {lab_wire.sym} 1600 1270 0 0 {name=l44 sig_type=std_logic lab=RZS}
C {lab_wire.sym} 1980 1380 1 0 {name=l45 sig_type=std_logic lab=RZX}
C {lab_wire.sym} 1580 630 1 0 {name=l46 sig_type=std_logic lab=SN}
C {lab_wire.sym} 1220 630 1 0 {name=l47 sig_type=std_logic lab=SP}
C {lab_wire.sym} 1400 190 0 0 {name=l48 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 1880 540 1 0 {name=l49 sig_type=std_logic lab=ZN}
C {lab_wire.sym} 920 540 1 0 {name=l50 sig_type=std_logic lab=ZP}
