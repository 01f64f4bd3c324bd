v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hh_bias: OTA and CMFB bias from IREF} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 2 0 {name=p1 lab=VDD}
C {iopin.sym} 0 820 2 0 {name=p2 lab=VSS}
C {iopin.sym} 160 260 0 0 {name=p3 lab=IREF}
C {ipin.sym} 3600 400 0 0 {name=p4 lab=PD}
C {opin.sym} 800 400 0 0 {name=p5 lab=VBP}
C {opin.sym} 1080 470 0 0 {name=p6 lab=VBPC}
C {opin.sym} 1520 260 0 0 {name=p7 lab=VBNC}
C {opin.sym} 560 500 0 0 {name=p8 lab=VBN}
C {opin.sym} 1800 400 0 0 {name=p9 lab=VCMO1}
C {opin.sym} 3500 470 0 0 {name=p10 lab=VCMX}
C {opin.sym} 2340 400 0 0 {name=p11 lab=VOCM}
C {opin.sym} 2080 400 0 0 {name=p12 lab=VCMB}
C {sky130_fd_pr/pfet_01v8.sym} 3700 120 0 0 {name=Mpdinv_p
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
T {local PDB} 3660 160 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3700 680 0 0 {name=Mpdinv_n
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
C {sky130_fd_pr/nfet_01v8.sym} 280 400 0 0 {name=Mrefdiode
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
T {20 uA reference, long L for the
mirrors} 240 440 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 280 680 0 0 {name=Mrefswitch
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
T {on the source side for full gate
drive, 1 mV at 20 uA} 240 720 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 400 0 0 {name=Mrefpass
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
T {carries no current, so VBN equals
IREF} 420 460 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 280 120 0 0 {name=Mrefclamp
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
T {parks IREF at VDD in power-down} 240 160 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 680 680 0 0 {name=Msink_bp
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
T {20 uA} 640 720 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 680 120 0 0 {name=Mbpdiode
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
T {Mtail density} 640 160 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2500 120 0 0 {name=Mcmxtop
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
T {opens the chain in power-down} 2460 160 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 260 0 0 {name=Rcmx
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {tail drop, 0.66 of VCMX} 2620 240 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=Mcmxrep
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
T {Minput density, CMXR is the
buffer's target} 2600 380 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 540 0 0 {name=Rcmxsink
L=41
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {current follows VCMX so the tail
drop grows with VDD and cancels
the hold CM shift} 2620 520 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2500 680 0 0 {name=Mcmxswitch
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
C {sky130_fd_pr/nfet_01v8.sym} 960 680 0 0 {name=Msink_bpc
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
T {10 uA} 920 720 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 960 120 0 0 {name=Msrc_bpc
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
T {26 uA, Mtail density} 920 160 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 260 0 0 {name=Mbpcrep
W=22.4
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
T {half the Mpcasc density, so DP
sits 70 mV above BPCT} 920 300 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1400 120 0 0 {name=Msrc_bnc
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
T {10 uA} 1360 160 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=Mbncrep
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
T {Mncasc density} 1360 440 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 680 0 0 {name=Mbncref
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
T {Mload drain voltage, mid-window at
85 C} 1360 720 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1680 120 0 0 {name=Msrc_cmo1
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
T {37.5 uA} 1640 160 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1680 680 0 0 {name=Mcmo1rep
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
T {Mdrive density and finger width} 1640 720 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1960 680 0 0 {name=Msink_cmb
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
T {37.5 uA} 1920 720 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1960 120 0 0 {name=Mcmbrep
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
T {Msource density and L} 1920 160 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2220 120 0 0 {name=Mocm_top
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
T {small against the divider} 2180 160 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 290 0 0 {name=Rocm_top
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {VDD/2} 2340 270 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 510 0 0 {name=Rocm_bottom
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2220 680 0 0 {name=Mocm_bottom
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
C {sky130_fd_pr/nfet_01v8.sym} 3960 680 0 0 {name=Mpdvbn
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
T {every mirror off} 3920 720 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3960 120 0 0 {name=Mpdvbp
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
C {sky130_fd_pr/pfet_01v8.sym} 4200 120 0 0 {name=Mpdvbpc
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
C {sky130_fd_pr/pfet_01v8.sym} 4440 120 0 0 {name=Mpdvcmb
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
C {sky130_fd_pr/nfet_01v8.sym} 4200 680 0 0 {name=Mpdvcmx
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
C {sky130_fd_pr/nfet_01v8.sym} 4440 680 0 0 {name=Mpdvcmo1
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
C {sky130_fd_pr/nfet_01v8.sym} 4680 680 0 0 {name=Mpdvbnc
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
C {sky130_fd_pr/pfet_01v8.sym} 3060 120 0 0 {name=Mbuftail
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
T {150 uA, Mbpdiode density} 3020 160 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 280 0 0 {name=Mbufin_a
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
T {low threshold for headroom at ss,
-40 C, long for a small offset} 2820 340 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 280 0 1 {name=Mbufin_b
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
T {unity-gain feedback} 3140 340 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 680 0 1 {name=Mbufload_d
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
T {low threshold leaves the pair its
drain voltage} 2820 720 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3160 680 0 0 {name=Mbufload_o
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
T {5 % wider, cancels most of the
offset from its lower drain
voltage} 3120 720 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3380 540 0 0 {name=Cvcmx model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
T {takes the first charge of the
summing nodes in each track} 3340 580 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 300 0 0 {name=Rbpc
L=8.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {18 uA, lifts BPCT 0.17 V above
VCMO1 for Mpcasc} 1180 280 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1120 400 0 0 {name=Mbpcin
W=2.48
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
T {Mcmo1rep density, so BPCD
copies VCMO1} 1180 420 0 0 0.18 0.18 {layer=8}
N 0 0 4800 0 {lab=VDD}
N 0 820 4800 820 {lab=VSS}
N 160 260 300 260 {lab=IREF}
N 3080 150 3080 230 {lab=BUFT}
N 2980 230 3180 230 {lab=BUFT}
N 3680 120 3680 680 {lab=PD}
N 3600 400 3680 400 {lab=PD}
N 3720 150 3720 650 {lab=PDB}
N 460 500 560 500 {lab=VBN}
N 700 400 800 400 {lab=VBP}
N 980 470 1080 470 {lab=VBPC}
N 1420 260 1520 260 {lab=VBNC}
N 1700 400 1800 400 {lab=VCMO1}
N 1980 400 2080 400 {lab=VCMB}
N 2240 400 2340 400 {lab=VOCM}
N 3180 470 3500 470 {lab=VCMX}
N 300 150 300 260 {lab=IREF}
N 300 370 300 260 {lab=IREF}
N 260 400 260 370 {lab=IREF}
N 260 370 300 370 {lab=IREF}
N 460 370 300 370 {lab=IREF}
N 300 650 300 430 {lab=REFS}
N 700 150 700 400 {lab=VBP}
N 660 120 660 150 {lab=VBP}
N 660 150 700 150 {lab=VBP}
N 700 650 700 400 {lab=VBP}
N 980 230 980 150 {lab=BPCT}
N 1140 270 1140 230 {lab=BPCT}
N 1140 330 1140 350 {lab=BPCD}
N 1140 350 1140 370 {lab=BPCD}
N 1100 350 1140 350 {lab=BPCD}
N 1100 400 1100 350 {lab=BPCD}
N 1120 300 1100 300 {lab=VSS}
N 1140 230 980 230 {lab=BPCT}
N 980 290 980 470 {lab=VBPC}
N 940 260 940 290 {lab=VBPC}
N 940 290 980 290 {lab=VBPC}
N 980 650 980 470 {lab=VBPC}
N 1420 150 1420 260 {lab=VBNC}
N 1420 370 1420 260 {lab=VBNC}
N 1380 400 1380 370 {lab=VBNC}
N 1380 370 1420 370 {lab=VBNC}
N 1420 650 1420 430 {lab=BNCS}
N 1380 680 1380 650 {lab=BNCS}
N 1380 650 1420 650 {lab=BNCS}
N 1700 150 1700 400 {lab=VCMO1}
N 1700 650 1700 400 {lab=VCMO1}
N 1660 680 1660 650 {lab=VCMO1}
N 1660 650 1700 650 {lab=VCMO1}
N 1980 150 1980 400 {lab=VCMB}
N 1940 120 1940 150 {lab=VCMB}
N 1940 150 1980 150 {lab=VCMB}
N 1980 650 1980 400 {lab=VCMB}
N 2240 260 2240 150 {lab=OCMT}
N 2240 320 2240 400 {lab=VOCM}
N 2240 480 2240 400 {lab=VOCM}
N 2240 650 2240 540 {lab=OCMB}
N 2520 230 2520 150 {lab=CMXT}
N 2520 370 2520 290 {lab=CMXS}
N 2520 430 2480 430 {lab=CMXR}
N 2480 430 2480 400 {lab=CMXR}
N 2520 510 2520 430 {lab=CMXR}
N 2520 650 2520 570 {lab=CMXB}
N 2980 650 2980 310 {lab=BUFD}
N 3020 680 3020 650 {lab=BUFD}
N 3020 650 2980 650 {lab=BUFD}
N 3140 680 3020 680 {lab=BUFD}
N 3380 510 3380 470 {lab=VCMX}
N 3180 310 3180 470 {lab=VCMX}
N 3220 280 3220 310 {lab=VCMX}
N 3220 310 3180 310 {lab=VCMX}
N 3180 650 3180 470 {lab=VCMX}
N 460 430 460 500 {lab=VBN}
N 660 680 660 500 {lab=VBN}
N 660 500 560 500 {lab=VBN}
N 300 90 300 0 {lab=VDD}
N 700 90 700 0 {lab=VDD}
N 980 90 980 0 {lab=VDD}
N 1420 90 1420 0 {lab=VDD}
N 1700 90 1700 0 {lab=VDD}
N 1980 90 1980 0 {lab=VDD}
N 2240 90 2240 0 {lab=VDD}
N 2520 90 2520 0 {lab=VDD}
N 3080 90 3080 0 {lab=VDD}
N 3720 90 3720 0 {lab=VDD}
N 3980 90 3980 0 {lab=VDD}
N 4220 90 4220 0 {lab=VDD}
N 4460 90 4460 0 {lab=VDD}
N 300 710 300 820 {lab=VSS}
N 700 710 700 820 {lab=VSS}
N 1140 430 1140 820 {lab=VSS}
N 980 710 980 820 {lab=VSS}
N 1420 710 1420 820 {lab=VSS}
N 1700 710 1700 820 {lab=VSS}
N 1980 710 1980 820 {lab=VSS}
N 2240 710 2240 820 {lab=VSS}
N 2520 710 2520 820 {lab=VSS}
N 2980 710 2980 820 {lab=VSS}
N 3180 710 3180 820 {lab=VSS}
N 3380 570 3380 820 {lab=VSS}
N 3720 710 3720 820 {lab=VSS}
N 3980 710 3980 820 {lab=VSS}
N 4220 710 4220 820 {lab=VSS}
N 4460 710 4460 820 {lab=VSS}
N 4700 710 4700 820 {lab=VSS}
N 260 120 240 120 {lab=PDB}
N 300 120 300 90 {lab=VDD}
N 260 680 240 680 {lab=PDB}
N 300 680 300 710 {lab=VSS}
N 420 400 400 400 {lab=PDB}
N 700 120 700 90 {lab=VDD}
N 700 680 700 710 {lab=VSS}
N 940 120 920 120 {lab=VBP}
N 980 120 980 90 {lab=VDD}
N 1140 400 1140 430 {lab=VSS}
N 940 680 920 680 {lab=VBN}
N 980 680 980 710 {lab=VSS}
N 1380 120 1360 120 {lab=VBP}
N 1420 120 1420 90 {lab=VDD}
N 1420 680 1420 710 {lab=VSS}
N 1660 120 1640 120 {lab=VBP}
N 1700 120 1700 90 {lab=VDD}
N 1700 680 1700 710 {lab=VSS}
N 1980 120 1980 90 {lab=VDD}
N 1940 680 1920 680 {lab=VBN}
N 1980 680 1980 710 {lab=VSS}
N 2200 120 2180 120 {lab=PD}
N 2240 120 2240 90 {lab=VDD}
N 2220 290 2200 290 {lab=VSS}
N 2220 510 2200 510 {lab=VSS}
N 2200 680 2180 680 {lab=PDB}
N 2240 680 2240 710 {lab=VSS}
N 2480 120 2460 120 {lab=PD}
N 2520 120 2520 90 {lab=VDD}
N 2500 260 2480 260 {lab=VSS}
N 2520 400 2520 370 {lab=CMXS}
N 2500 540 2480 540 {lab=VSS}
N 2480 680 2460 680 {lab=PDB}
N 2520 680 2520 710 {lab=VSS}
N 3040 120 3020 120 {lab=VBP}
N 3080 120 3080 90 {lab=VDD}
N 2980 250 2980 230 {lab=BUFT}
N 2940 280 2920 280 {lab=CMXR}
N 2980 280 2980 250 {lab=BUFT}
N 3180 250 3180 230 {lab=BUFT}
N 3180 280 3180 250 {lab=BUFT}
N 2980 680 2980 710 {lab=VSS}
N 3180 680 3180 710 {lab=VSS}
N 3720 120 3720 90 {lab=VDD}
N 3720 680 3720 710 {lab=VSS}
N 3940 120 3920 120 {lab=PDB}
N 3980 150 3980 170 {lab=VBP}
N 3980 120 3980 90 {lab=VDD}
N 4180 120 4160 120 {lab=PDB}
N 4220 150 4220 170 {lab=VBPC}
N 4220 120 4220 90 {lab=VDD}
N 4420 120 4400 120 {lab=PDB}
N 4460 150 4460 170 {lab=VCMB}
N 4460 120 4460 90 {lab=VDD}
N 3980 650 3980 630 {lab=VBN}
N 3940 680 3920 680 {lab=PD}
N 3980 680 3980 710 {lab=VSS}
N 4220 650 4220 630 {lab=VCMX}
N 4180 680 4160 680 {lab=PD}
N 4220 680 4220 710 {lab=VSS}
N 4460 650 4460 630 {lab=VCMO1}
N 4420 680 4400 680 {lab=PD}
N 4460 680 4460 710 {lab=VSS}
N 4700 650 4700 630 {lab=VBNC}
N 4660 680 4640 680 {lab=PD}
N 4700 680 4700 710 {lab=VSS}
C {lab_pin.sym} 240 120 0 0 {name=l1 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 300 400 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 680 0 0 {name=l3 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 400 400 0 0 {name=l4 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 460 400 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 120 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 980 260 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 300 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 680 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1360 120 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 400 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 120 0 0 {name=l12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1920 680 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2180 120 0 0 {name=l14 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2200 290 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 510 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 680 0 0 {name=l17 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2460 120 0 0 {name=l18 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2480 260 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 540 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 680 0 0 {name=l21 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 3020 120 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2980 230 2 0 {name=l23 sig_type=std_logic lab=BUFT}
C {lab_pin.sym} 2920 280 0 0 {name=l24 sig_type=std_logic lab=CMXR}
C {lab_pin.sym} 3180 230 0 0 {name=l25 sig_type=std_logic lab=BUFT}
C {lab_pin.sym} 3920 120 0 0 {name=l26 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 3980 170 2 0 {name=l27 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4160 120 0 0 {name=l28 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 4220 170 2 0 {name=l29 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 4400 120 0 0 {name=l30 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 4460 170 2 0 {name=l31 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 3980 630 2 0 {name=l32 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3920 680 0 0 {name=l33 sig_type=std_logic lab=PD}
C {lab_pin.sym} 4220 630 2 0 {name=l34 sig_type=std_logic lab=VCMX}
C {lab_pin.sym} 4160 680 0 0 {name=l35 sig_type=std_logic lab=PD}
C {lab_pin.sym} 4460 630 2 0 {name=l36 sig_type=std_logic lab=VCMO1}
C {lab_pin.sym} 4400 680 0 0 {name=l37 sig_type=std_logic lab=PD}
C {lab_pin.sym} 4700 630 2 0 {name=l38 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 4640 680 0 0 {name=l39 sig_type=std_logic lab=PD}
C {lab_wire.sym} 1400 650 0 0 {name=l40 sig_type=std_logic lab=BNCS}
C {lab_wire.sym} 1060 230 0 0 {name=l41 sig_type=std_logic lab=BPCT}
C {lab_wire.sym} 3080 680 0 0 {name=l42 sig_type=std_logic lab=BUFD}
C {lab_wire.sym} 2520 610 1 0 {name=l43 sig_type=std_logic lab=CMXB}
C {lab_wire.sym} 2500 430 0 0 {name=l44 sig_type=std_logic lab=CMXR}
C {lab_wire.sym} 2520 330 1 0 {name=l45 sig_type=std_logic lab=CMXS}
C {lab_wire.sym} 2520 190 1 0 {name=l46 sig_type=std_logic lab=CMXT}
C {lab_wire.sym} 2240 600 1 0 {name=l47 sig_type=std_logic lab=OCMB}
C {lab_wire.sym} 2240 200 1 0 {name=l48 sig_type=std_logic lab=OCMT}
C {lab_wire.sym} 3720 400 1 0 {name=l49 sig_type=std_logic lab=PDB}
C {lab_wire.sym} 300 540 1 0 {name=l50 sig_type=std_logic lab=REFS}
C {lab_wire.sym} 1120 350 0 0 {name=l51 sig_type=std_logic lab=BPCD}
