v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hh_bias: OTA and CMFB bias from IREF} 260 -160 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 80 0 0 {name=p3 lab=IREF}
C {ipin.sym} 0 120 0 0 {name=p4 lab=PD}
C {opin.sym} 0 160 0 0 {name=p5 lab=VBP}
C {opin.sym} 0 200 0 0 {name=p6 lab=VBPC}
C {opin.sym} 0 240 0 0 {name=p7 lab=VBNC}
C {opin.sym} 0 280 0 0 {name=p8 lab=VBN}
C {opin.sym} 0 320 0 0 {name=p9 lab=VCMO1}
C {opin.sym} 0 360 0 0 {name=p10 lab=VCMX}
C {opin.sym} 0 400 0 0 {name=p11 lab=VOCM}
C {opin.sym} 0 440 0 0 {name=p12 lab=VCMB}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=Mpdinv_p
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
C {lab_pin.sym} 320 70 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 100 2 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 320 130 0 0 {name=l3 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {local PDB} 220 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=Mpdinv_n
W=0.5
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
C {lab_pin.sym} 840 70 0 0 {name=l7 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 800 100 2 0 {name=l8 sig_type=std_logic lab=PD}
C {lab_pin.sym} 840 130 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 100 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 100 0 0 {name=Mrefdiode
W=4
L=1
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
C {lab_pin.sym} 1360 70 0 0 {name=l12 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1320 100 2 0 {name=l13 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1360 130 0 0 {name=l14 sig_type=std_logic lab=REFS}
C {lab_pin.sym} 1360 100 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {20 uA reference, long L for the mirrors} 1260 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 100 0 0 {name=Mrefswitch
W=20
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
C {lab_pin.sym} 1880 70 0 0 {name=l18 sig_type=std_logic lab=REFS}
C {lab_pin.sym} 1840 100 2 0 {name=l19 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1880 130 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 100 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {on the source side for full gate drive, 1 mV at 20 uA} 1780 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 100 0 0 {name=Mrefpass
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
C {lab_pin.sym} 2400 70 0 0 {name=l24 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2360 100 2 0 {name=l25 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2400 130 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2400 100 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {carries no current, so VBN equals IREF} 2300 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 420 0 0 {name=Mrefclamp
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
C {lab_pin.sym} 320 390 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 420 2 0 {name=l31 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 320 450 0 0 {name=l32 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 420 0 0 {name=l33 sig_type=std_logic lab=VDD}
T {parks IREF at VDD in power-down} 220 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 420 0 0 {name=Msink_bp
W=4
L=1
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
C {lab_pin.sym} 840 390 0 0 {name=l36 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 420 2 0 {name=l37 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 840 450 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 420 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {20 uA} 740 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 420 0 0 {name=Mbpdiode
W=22.5
L=0.5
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
C {lab_pin.sym} 1360 390 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 420 2 0 {name=l43 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1360 450 0 0 {name=l44 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1360 420 0 0 {name=l45 sig_type=std_logic lab=VDD}
T {Mtail density} 1260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 420 0 0 {name=Mcmxtop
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
C {lab_pin.sym} 1880 390 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 420 2 0 {name=l49 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1880 450 0 0 {name=l50 sig_type=std_logic lab=CMXT}
C {lab_pin.sym} 1880 420 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {opens the chain in power-down} 1780 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2380 420 0 0 {name=Rcmx
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2380 390 0 0 {name=l54 sig_type=std_logic lab=CMXT}
C {lab_pin.sym} 2380 450 0 0 {name=l55 sig_type=std_logic lab=CMXS}
C {lab_pin.sym} 2360 420 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {tail drop, 0.66 of VCMX} 2300 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 740 0 0 {name=Mcmxrep
W=2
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
C {lab_pin.sym} 320 710 0 0 {name=l59 sig_type=std_logic lab=CMXS}
C {lab_pin.sym} 280 740 2 0 {name=l60 sig_type=std_logic lab=CMXR}
C {lab_pin.sym} 320 770 0 0 {name=l61 sig_type=std_logic lab=CMXR}
C {lab_pin.sym} 320 740 0 0 {name=l62 sig_type=std_logic lab=CMXS}
T {Minput density, CMXR is the buffer's target} 220 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 740 0 0 {name=Rcmxsink
L=41
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 710 0 0 {name=l65 sig_type=std_logic lab=CMXR}
C {lab_pin.sym} 820 770 0 0 {name=l66 sig_type=std_logic lab=CMXB}
C {lab_pin.sym} 800 740 2 0 {name=l67 sig_type=std_logic lab=VSS}
T {current follows VCMX so the tail drop grows with VDD and cancels the hold CM shift} 740 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 740 0 0 {name=Mcmxswitch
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
C {lab_pin.sym} 1360 710 0 0 {name=l70 sig_type=std_logic lab=CMXB}
C {lab_pin.sym} 1320 740 2 0 {name=l71 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1360 770 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 740 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1860 740 0 0 {name=Msink_bpc
W=2
L=1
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
C {lab_pin.sym} 1880 710 0 0 {name=l75 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1840 740 2 0 {name=l76 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1880 770 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 740 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {10 uA} 1780 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 740 0 0 {name=Msrc_bpc
W=32
L=0.5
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
C {lab_pin.sym} 2400 710 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 740 2 0 {name=l82 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2400 770 0 0 {name=l83 sig_type=std_logic lab=BPCT}
C {lab_pin.sym} 2400 740 0 0 {name=l210 sig_type=std_logic lab=VDD}
T {26 uA, Mtail density} 2300 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1060 0 0 {name=Mbpcrep
W=8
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
C {lab_pin.sym} 320 1030 0 0 {name=l86 sig_type=std_logic lab=BPCT}
C {lab_pin.sym} 280 1060 2 0 {name=l87 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 1090 0 0 {name=l88 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 1060 0 0 {name=l89 sig_type=std_logic lab=VDD}
T {denser than Mpcasc, so DP sits under the replica tail} 220 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1060 0 0 {name=Msrc_bnc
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
C {lab_pin.sym} 840 1030 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1060 2 0 {name=l93 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 840 1090 0 0 {name=l94 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 840 1060 0 0 {name=l95 sig_type=std_logic lab=VDD}
T {10 uA} 740 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1060 0 0 {name=Mbncrep
W=1.1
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
C {lab_pin.sym} 1360 1030 0 0 {name=l98 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1320 1060 2 0 {name=l99 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1360 1090 0 0 {name=l100 sig_type=std_logic lab=BNCS}
C {lab_pin.sym} 1360 1060 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {Mncasc density} 1260 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 1060 0 0 {name=Mbncref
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1880 1030 0 0 {name=l104 sig_type=std_logic lab=BNCS}
C {lab_pin.sym} 1840 1060 2 0 {name=l105 sig_type=std_logic lab=BNCS}
C {lab_pin.sym} 1880 1090 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 1060 0 0 {name=l211 sig_type=std_logic lab=VSS}
T {Mload drain voltage, mid-window at 85 C} 1780 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 1060 0 0 {name=Msrc_cmo1
W=42.2
L=0.5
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
C {lab_pin.sym} 2400 1030 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 1060 2 0 {name=l110 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2400 1090 0 0 {name=l111 sig_type=std_logic lab=VCMO1}
C {lab_pin.sym} 2400 1060 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {37.5 uA} 2300 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1380 0 0 {name=Mcmo1rep
W=5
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
C {lab_pin.sym} 320 1350 0 0 {name=l115 sig_type=std_logic lab=VCMO1}
C {lab_pin.sym} 280 1380 2 0 {name=l116 sig_type=std_logic lab=VCMO1}
C {lab_pin.sym} 320 1410 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1380 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {Mdrive density and finger width} 220 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1380 0 0 {name=Msink_cmb
W=7.5
L=1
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
C {lab_pin.sym} 840 1350 0 0 {name=l121 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 800 1380 2 0 {name=l122 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 840 1410 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1380 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {37.5 uA} 740 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1380 0 0 {name=Mcmbrep
W=5.25
L=0.35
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
C {lab_pin.sym} 1360 1350 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1380 2 0 {name=l128 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 1360 1410 0 0 {name=l129 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 1360 1380 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {Msource density and L} 1260 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1380 0 0 {name=Mocm_top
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
C {lab_pin.sym} 1880 1350 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 1380 2 0 {name=l134 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1880 1410 0 0 {name=l135 sig_type=std_logic lab=OCMT}
C {lab_pin.sym} 1880 1380 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {small against the divider} 1780 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2380 1380 0 0 {name=Rocm_top
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2380 1350 0 0 {name=l139 sig_type=std_logic lab=OCMT}
C {lab_pin.sym} 2380 1410 0 0 {name=l140 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 2360 1380 2 0 {name=l141 sig_type=std_logic lab=VSS}
T {VDD/2} 2300 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1700 0 0 {name=Rocm_bottom
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 1670 0 0 {name=l144 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 300 1730 0 0 {name=l145 sig_type=std_logic lab=OCMB}
C {lab_pin.sym} 280 1700 2 0 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 1700 0 0 {name=Mocm_bottom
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
C {lab_pin.sym} 840 1670 0 0 {name=l148 sig_type=std_logic lab=OCMB}
C {lab_pin.sym} 800 1700 2 0 {name=l149 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 840 1730 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1700 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1700 0 0 {name=Mpdvbn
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
C {lab_pin.sym} 1360 1670 0 0 {name=l153 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 1700 2 0 {name=l154 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1360 1730 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1700 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {every mirror off} 1260 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1700 0 0 {name=Mpdvbp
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
C {lab_pin.sym} 1880 1670 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 1700 2 0 {name=l160 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1880 1730 0 0 {name=l161 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1880 1700 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2380 1700 0 0 {name=Mpdvbpc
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
C {lab_pin.sym} 2400 1670 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 1700 2 0 {name=l165 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2400 1730 0 0 {name=l166 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2400 1700 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 2020 0 0 {name=Mpdvcmb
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
C {lab_pin.sym} 320 1990 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 2020 2 0 {name=l170 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 320 2050 0 0 {name=l171 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 320 2020 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 820 2020 0 0 {name=Mpdvcmx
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
C {lab_pin.sym} 840 1990 0 0 {name=l174 sig_type=std_logic lab=VCMX}
C {lab_pin.sym} 800 2020 2 0 {name=l175 sig_type=std_logic lab=PD}
C {lab_pin.sym} 840 2050 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2020 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2020 0 0 {name=Mpdvcmo1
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
C {lab_pin.sym} 1360 1990 0 0 {name=l179 sig_type=std_logic lab=VCMO1}
C {lab_pin.sym} 1320 2020 2 0 {name=l180 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1360 2050 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 2020 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1860 2020 0 0 {name=Mpdvbnc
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
C {lab_pin.sym} 1880 1990 0 0 {name=l184 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1840 2020 2 0 {name=l185 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1880 2050 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 2020 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 2340 0 0 {name=Mbuftail
W=168.75
L=0.5
nf=15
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
C {lab_pin.sym} 320 2310 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 2340 2 0 {name=l189 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 2370 0 0 {name=l190 sig_type=std_logic lab=BUFT}
C {lab_pin.sym} 320 2340 0 0 {name=l191 sig_type=std_logic lab=VDD}
T {150 uA, Mbpdiode density} 220 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 2340 0 0 {name=Mbufin_a
W=120
L=1
nf=12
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
C {lab_pin.sym} 840 2310 0 0 {name=l192 sig_type=std_logic lab=BUFT}
C {lab_pin.sym} 800 2340 2 0 {name=l193 sig_type=std_logic lab=CMXR}
C {lab_pin.sym} 840 2370 0 0 {name=l194 sig_type=std_logic lab=BUFD}
C {lab_pin.sym} 840 2340 0 0 {name=l195 sig_type=std_logic lab=BUFT}
T {low threshold for headroom at ss, -40 C, long for a small offset} 740 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 2340 0 0 {name=Mbufin_b
W=120
L=1
nf=12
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
C {lab_pin.sym} 1360 2310 0 0 {name=l196 sig_type=std_logic lab=BUFT}
C {lab_pin.sym} 1320 2340 2 0 {name=l197 sig_type=std_logic lab=VCMX}
C {lab_pin.sym} 1360 2370 0 0 {name=l198 sig_type=std_logic lab=VCMX}
C {lab_pin.sym} 1360 2340 0 0 {name=l199 sig_type=std_logic lab=BUFT}
T {unity-gain feedback} 1260 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 2340 0 0 {name=Mbufload_d
W=40
L=1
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
C {lab_pin.sym} 1880 2310 0 0 {name=l200 sig_type=std_logic lab=BUFD}
C {lab_pin.sym} 1840 2340 2 0 {name=l201 sig_type=std_logic lab=BUFD}
C {lab_pin.sym} 1880 2370 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 2340 0 0 {name=l203 sig_type=std_logic lab=VSS}
T {low threshold leaves the pair its drain voltage} 1780 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 2340 0 0 {name=Mbufload_o
W=42
L=1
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
C {lab_pin.sym} 2400 2310 0 0 {name=l204 sig_type=std_logic lab=VCMX}
C {lab_pin.sym} 2360 2340 2 0 {name=l205 sig_type=std_logic lab=BUFD}
C {lab_pin.sym} 2400 2370 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 2340 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {5 % wider, cancels most of the offset from its lower drain voltage} 2300 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2660 0 0 {name=Cvcmx model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 2630 0 0 {name=l208 sig_type=std_logic lab=VCMX}
C {lab_pin.sym} 300 2690 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {takes the first charge of the summing nodes in each track} 220 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2660 0 0 {name=Mbpcin
W=5.08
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
C {lab_pin.sym} 840 2630 0 0 {name=l212 sig_type=std_logic lab=BPCT}
C {lab_pin.sym} 800 2660 2 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2690 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2660 0 0 {name=l215 sig_type=std_logic lab=BPCT}
T {one Minput finger at its density, gate at ground} 740 2730 0 0 0.2 0.2 {}
