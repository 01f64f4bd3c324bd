v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hh_ota: two-stage Miller OTA, telescopic PMOS-input first stage} 260 -160 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 80 0 0 {name=p3 lab=XP}
C {ipin.sym} 0 120 0 0 {name=p4 lab=XN}
C {opin.sym} 0 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} 0 200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 0 240 0 0 {name=p7 lab=VCMFB}
C {ipin.sym} 0 280 0 0 {name=p8 lab=VCMO1}
C {ipin.sym} 0 320 0 0 {name=p9 lab=VBP}
C {ipin.sym} 0 360 0 0 {name=p10 lab=VBPC}
C {ipin.sym} 0 400 0 0 {name=p11 lab=VBNC}
C {ipin.sym} 0 440 0 0 {name=p12 lab=VBN}
C {ipin.sym} 0 480 0 0 {name=p13 lab=PH1}
C {ipin.sym} 0 520 0 0 {name=p14 lab=PH1B}
C {ipin.sym} 0 560 0 0 {name=p15 lab=PD}
C {ipin.sym} 0 600 0 0 {name=p16 lab=PDB}
C {opin.sym} 0 640 0 0 {name=p17 lab=FP}
C {opin.sym} 0 680 0 0 {name=p18 lab=FN}
C {ipin.sym} 0 720 0 0 {name=p19 lab=GATEP}
C {ipin.sym} 0 760 0 0 {name=p20 lab=GATEN}
T {FP, FN and GATEP, GATEN are joined in hastyhold; the loop bench breaks the first-stage CM loop between them} 0 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=Mtail
W=739.2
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
C {lab_pin.sym} 320 70 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 100 2 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 130 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {wide for a low vdsat over the hold input range} 220 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=Minput_p
W=91.44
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
C {lab_pin.sym} 840 70 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 800 100 2 0 {name=l8 sig_type=std_logic lab=XP}
C {lab_pin.sym} 840 130 0 0 {name=l9 sig_type=std_logic lab=DP}
C {lab_pin.sym} 840 100 0 0 {name=l10 sig_type=std_logic lab=TAIL}
T {own well on the tail keeps VCMX above ground} 740 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 100 0 0 {name=Mpcasc_p
W=336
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
C {lab_pin.sym} 1360 70 0 0 {name=l13 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1320 100 2 0 {name=l14 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1360 130 0 0 {name=l15 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1360 100 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {low threshold so VBPC stays above ground at ss} 1260 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 100 0 0 {name=Mncasc_p
W=33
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
C {lab_pin.sym} 1880 70 0 0 {name=l19 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1840 100 2 0 {name=l20 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1880 130 0 0 {name=l21 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1880 100 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {telescopic gain} 1780 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 100 0 0 {name=Mload_p
W=25.34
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
C {lab_pin.sym} 2400 70 0 0 {name=l25 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2360 100 2 0 {name=l26 sig_type=std_logic lab=LG}
C {lab_pin.sym} 2400 130 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 100 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {high vdsat halves its noise, long for low 1/f, gate from the first-stage CM loop} 2300 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 420 0 0 {name=Minput_n
W=91.44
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
C {lab_pin.sym} 320 390 0 0 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 420 2 0 {name=l32 sig_type=std_logic lab=XN}
C {lab_pin.sym} 320 450 0 0 {name=l33 sig_type=std_logic lab=DN}
C {lab_pin.sym} 320 420 0 0 {name=l34 sig_type=std_logic lab=TAIL}
T {own well on the tail keeps VCMX above ground} 220 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 420 0 0 {name=Mpcasc_n
W=336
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
C {lab_pin.sym} 840 390 0 0 {name=l37 sig_type=std_logic lab=DN}
C {lab_pin.sym} 800 420 2 0 {name=l38 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 840 450 0 0 {name=l39 sig_type=std_logic lab=FN}
C {lab_pin.sym} 840 420 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {low threshold so VBPC stays above ground at ss} 740 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 420 0 0 {name=Mncasc_n
W=33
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
C {lab_pin.sym} 1360 390 0 0 {name=l43 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1320 420 2 0 {name=l44 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1360 450 0 0 {name=l45 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1360 420 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {telescopic gain} 1260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 420 0 0 {name=Mload_n
W=25.34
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
C {lab_pin.sym} 1880 390 0 0 {name=l49 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1840 420 2 0 {name=l50 sig_type=std_logic lab=LG}
C {lab_pin.sym} 1880 450 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 420 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {high vdsat halves its noise, long for low 1/f, gate from the first-stage CM loop} 1780 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 420 0 0 {name=Mdrive_p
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
C {lab_pin.sym} 2400 390 0 0 {name=l55 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2360 420 2 0 {name=l56 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 2400 450 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 420 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {gm2 sets the second pole} 2300 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 740 0 0 {name=Msource_p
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
C {lab_pin.sym} 320 710 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 740 2 0 {name=l62 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 320 770 0 0 {name=l63 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 320 740 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {high vdsat for low noise, output CM loop acts here only} 220 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 740 0 0 {name=Mnull_p
W=398.8
L=0.35
nf=40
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
C {lab_pin.sym} 840 710 0 0 {name=l67 sig_type=std_logic lab=FP}
C {lab_pin.sym} 800 740 2 0 {name=l68 sig_type=std_logic lab=RZG}
C {lab_pin.sym} 840 770 0 0 {name=l69 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 840 740 0 0 {name=l70 sig_type=std_logic lab=FP}
T {triode, overdrive copied from Mrzbias so Rz follows 1/gm2} 740 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 740 0 0 {name=Cmiller_p model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 1340 710 0 0 {name=l73 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 1340 770 0 0 {name=l74 sig_type=std_logic lab=OUTN}
T {sets GBW and the first-stage noise} 1260 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 740 0 0 {name=Mdrive_n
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
C {lab_pin.sym} 1880 710 0 0 {name=l77 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1840 740 2 0 {name=l78 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 1880 770 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 740 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {gm2 sets the second pole} 1780 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 740 0 0 {name=Msource_n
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
C {lab_pin.sym} 2400 710 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 740 2 0 {name=l84 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 2400 770 0 0 {name=l85 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2400 740 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {high vdsat for low noise, output CM loop acts here only} 2300 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1060 0 0 {name=Mnull_n
W=398.8
L=0.35
nf=40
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
C {lab_pin.sym} 320 1030 0 0 {name=l89 sig_type=std_logic lab=FN}
C {lab_pin.sym} 280 1060 2 0 {name=l90 sig_type=std_logic lab=RZG}
C {lab_pin.sym} 320 1090 0 0 {name=l91 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 320 1060 0 0 {name=l92 sig_type=std_logic lab=FN}
T {triode, overdrive copied from Mrzbias so Rz follows 1/gm2} 220 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 1060 0 0 {name=Cmiller_n model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l95 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 820 1090 0 0 {name=l96 sig_type=std_logic lab=OUTP}
T {sets GBW and the first-stage noise} 740 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1060 0 0 {name=Msense_p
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
C {lab_pin.sym} 1360 1030 0 0 {name=l99 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1320 1060 2 0 {name=l100 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 1360 1090 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1060 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {Mdrive density, senses the FP and FN mean} 1260 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1060 0 0 {name=Msense_n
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
C {lab_pin.sym} 1880 1030 0 0 {name=l105 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1840 1060 2 0 {name=l106 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 1880 1090 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 1060 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {Mdrive density} 1780 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 1060 0 0 {name=Mcmdiode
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
C {lab_pin.sym} 2400 1030 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 1060 2 0 {name=l112 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 2400 1090 0 0 {name=l113 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 2400 1060 0 0 {name=l114 sig_type=std_logic lab=VDD}
T {sense current mirror} 2300 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1380 0 0 {name=Mcmmirror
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
C {lab_pin.sym} 320 1350 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1380 2 0 {name=l118 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 320 1410 0 0 {name=l119 sig_type=std_logic lab=LG}
C {lab_pin.sym} 320 1380 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {adds the sense current to LG} 220 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1380 0 0 {name=Mcmref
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
C {lab_pin.sym} 840 1350 0 0 {name=l123 sig_type=std_logic lab=LG}
C {lab_pin.sym} 800 1380 2 0 {name=l124 sig_type=std_logic lab=VCMO1}
C {lab_pin.sym} 840 1410 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1380 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {removes the current of both senses at VCMO1} 740 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1380 0 0 {name=Mcmsource
W=73.92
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
C {lab_pin.sym} 1360 1350 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1380 2 0 {name=l130 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1360 1410 0 0 {name=l131 sig_type=std_logic lab=CMT}
C {lab_pin.sym} 1360 1380 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {one tenth of Mtail} 1260 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1380 0 0 {name=Mcmcopy_p
W=9.14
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
C {lab_pin.sym} 1880 1350 0 0 {name=l135 sig_type=std_logic lab=CMT}
C {lab_pin.sym} 1840 1380 2 0 {name=l136 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1880 1410 0 0 {name=l137 sig_type=std_logic lab=LG}
C {lab_pin.sym} 1880 1380 0 0 {name=l138 sig_type=std_logic lab=CMT}
T {input pair copy, CMT follows TAIL so Mcmsource matches Mtail} 1780 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 1380 0 0 {name=Mcmcopy_n
W=9.14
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
C {lab_pin.sym} 2400 1350 0 0 {name=l141 sig_type=std_logic lab=CMT}
C {lab_pin.sym} 2360 1380 2 0 {name=l142 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2400 1410 0 0 {name=l143 sig_type=std_logic lab=LG}
C {lab_pin.sym} 2400 1380 0 0 {name=l144 sig_type=std_logic lab=CMT}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=Mloadcasc
W=6.6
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
C {lab_pin.sym} 320 1670 0 0 {name=l146 sig_type=std_logic lab=LG}
C {lab_pin.sym} 280 1700 2 0 {name=l147 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 320 1730 0 0 {name=l148 sig_type=std_logic lab=LGD}
C {lab_pin.sym} 320 1700 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {Mncasc density, Mloaddiode sees the Mload drain voltage} 220 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1700 0 0 {name=Mloaddiode
W=5.07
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
C {lab_pin.sym} 840 1670 0 0 {name=l152 sig_type=std_logic lab=LGD}
C {lab_pin.sym} 800 1700 2 0 {name=l153 sig_type=std_logic lab=LG}
C {lab_pin.sym} 840 1730 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1700 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {1:5 to Mload, low impedance keeps the CM loop stable} 740 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1700 0 0 {name=Mrzsource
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
C {lab_pin.sym} 1360 1670 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1700 2 0 {name=l159 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1360 1730 0 0 {name=l160 sig_type=std_logic lab=RZS}
C {lab_pin.sym} 1360 1700 0 0 {name=l161 sig_type=std_logic lab=VDD}
T {feeds the Rz replica} 1260 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1700 0 0 {name=Mrzref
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
C {lab_pin.sym} 1880 1670 0 0 {name=l164 sig_type=std_logic lab=RZS}
C {lab_pin.sym} 1840 1700 2 0 {name=l165 sig_type=std_logic lab=RZS}
C {lab_pin.sym} 1880 1730 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 1700 0 0 {name=l167 sig_type=std_logic lab=VSS}
T {Mdrive density, RZS copies FP} 1780 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 1700 0 0 {name=Mrzbias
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
C {lab_pin.sym} 2400 1670 0 0 {name=l170 sig_type=std_logic lab=RZS}
C {lab_pin.sym} 2360 1700 2 0 {name=l171 sig_type=std_logic lab=RZG}
C {lab_pin.sym} 2400 1730 0 0 {name=l172 sig_type=std_logic lab=RZG}
C {lab_pin.sym} 2400 1700 0 0 {name=l173 sig_type=std_logic lab=RZS}
T {overdrive copied by Mnull} 2300 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2020 0 0 {name=Mrzsink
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
C {lab_pin.sym} 320 1990 0 0 {name=l176 sig_type=std_logic lab=RZG}
C {lab_pin.sym} 280 2020 2 0 {name=l177 sig_type=std_logic lab=RZN}
C {lab_pin.sym} 320 2050 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2020 0 0 {name=l179 sig_type=std_logic lab=VSS}
T {40 uA at one eighth of the VBN density, low vdsat under RZG} 220 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 2020 0 0 {name=Mequal_n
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
C {lab_pin.sym} 840 1990 0 0 {name=l182 sig_type=std_logic lab=FP}
C {lab_pin.sym} 800 2020 2 0 {name=l183 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 840 2050 0 0 {name=l184 sig_type=std_logic lab=FN}
C {lab_pin.sym} 840 2020 0 0 {name=l185 sig_type=std_logic lab=VSS}
T {low threshold, conducts at VCMO1 at ss} 740 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 2020 0 0 {name=Mequal_p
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
C {lab_pin.sym} 1360 1990 0 0 {name=l188 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1320 2020 2 0 {name=l189 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1360 2050 0 0 {name=l190 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1360 2020 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1860 2020 0 0 {name=Mpdfeedback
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
C {lab_pin.sym} 1880 1990 0 0 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 2020 2 0 {name=l194 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1880 2050 0 0 {name=l195 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 1880 2020 0 0 {name=l196 sig_type=std_logic lab=VDD}
T {PD turns the sources off} 1780 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 2020 0 0 {name=Mpdgate_p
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
C {lab_pin.sym} 2400 1990 0 0 {name=l199 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2360 2020 2 0 {name=l200 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2400 2050 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 2020 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {PD turns the drivers off} 2300 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2340 0 0 {name=Mpdgate_n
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
C {lab_pin.sym} 320 2310 0 0 {name=l205 sig_type=std_logic lab=FN}
C {lab_pin.sym} 280 2340 2 0 {name=l206 sig_type=std_logic lab=PD}
C {lab_pin.sym} 320 2370 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2340 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 2340 0 0 {name=Mpdload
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
C {lab_pin.sym} 840 2310 0 0 {name=l210 sig_type=std_logic lab=LG}
C {lab_pin.sym} 800 2340 2 0 {name=l211 sig_type=std_logic lab=PD}
C {lab_pin.sym} 840 2370 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2340 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 2340 0 0 {name=Cload_p model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1340 2310 0 0 {name=l215 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1340 2370 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {output-stage noise falls as 1/CL} 1260 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 2340 0 0 {name=Cload_n model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1860 2310 0 0 {name=l217 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1860 2370 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {output-stage noise falls as 1/CL} 1780 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2660 0 0 {name=Mrzsinksource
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
C {lab_pin.sym} 320 2630 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 2660 2 0 {name=l220 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 2690 0 0 {name=l221 sig_type=std_logic lab=RZN}
C {lab_pin.sym} 320 2660 0 0 {name=l222 sig_type=std_logic lab=VDD}
T {10 uA} 220 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2660 0 0 {name=Mrzsinkdiode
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
C {lab_pin.sym} 840 2630 0 0 {name=l223 sig_type=std_logic lab=RZX}
C {lab_pin.sym} 800 2660 2 0 {name=l224 sig_type=std_logic lab=RZN}
C {lab_pin.sym} 840 2690 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2660 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {one eighth of the VBN density} 740 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 2660 0 0 {name=Mrzsinklevel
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
C {lab_pin.sym} 1360 2630 0 0 {name=l227 sig_type=std_logic lab=RZN}
C {lab_pin.sym} 1320 2660 2 0 {name=l228 sig_type=std_logic lab=RZN}
C {lab_pin.sym} 1360 2690 0 0 {name=l229 sig_type=std_logic lab=RZX}
C {lab_pin.sym} 1360 2660 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {low threshold, holds Mrzsinkdiode near the drain voltage of Mrzsink} 1260 2730 0 0 0.2 0.2 {}
