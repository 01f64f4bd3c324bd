v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped NMOS switch} 160 -120 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 80 0 0 {name=p3 lab=IN}
C {opin.sym} 0 120 0 0 {name=p4 lab=OUT}
C {ipin.sym} 0 160 0 0 {name=p5 lab=ON}
C {ipin.sym} 0 200 0 0 {name=p6 lab=ONB}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mswitch
W=48.08
L=0.15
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
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 180 200 2 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {34 ohm at ss 85 C, limit 40} 140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 200 0 0 {name=Cboot model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} 620 230 0 0 {name=l8 sig_type=std_logic lab=bottom}
T {1 pF, boost 0.88 of VDD} 560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=Mcharge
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 170 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 200 2 0 {name=l12 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1060 230 0 0 {name=l13 sig_type=std_logic lab=top}
C {lab_pin.sym} 1060 200 0 0 {name=l14 sig_type=std_logic lab=top}
T {recharge in off phase} 980 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=Mdischarge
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
C {lab_pin.sym} 1480 170 0 0 {name=l17 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1440 200 2 0 {name=l18 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1480 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {bottom plate to VSS} 1400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 200 0 0 {name=Minput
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
C {lab_pin.sym} 1900 170 0 0 {name=l23 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1860 200 2 0 {name=l24 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1900 230 0 0 {name=l25 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1900 200 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {bottom plate to IN} 1820 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=Mtop
W=5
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
C {lab_pin.sym} 220 470 0 0 {name=l35 sig_type=std_logic lab=top}
C {lab_pin.sym} 180 500 2 0 {name=l36 sig_type=std_logic lab=lift}
C {lab_pin.sym} 220 530 0 0 {name=l37 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 500 0 0 {name=l38 sig_type=std_logic lab=top}
T {top plate to gate, 5 um sets the turn-on current Mkeep must sink} 140 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 500 0 0 {name=Mpullup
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
C {lab_pin.sym} 640 470 0 0 {name=l41 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 500 2 0 {name=l42 sig_type=std_logic lab=gate}
C {lab_pin.sym} 640 530 0 0 {name=l43 sig_type=std_logic lab=lift}
C {lab_pin.sym} 640 500 0 0 {name=l44 sig_type=std_logic lab=top}
T {Mtop off while gate low} 560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 500 0 0 {name=Mstart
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
C {lab_pin.sym} 1060 470 0 0 {name=l47 sig_type=std_logic lab=lift}
C {lab_pin.sym} 1020 500 2 0 {name=l48 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1060 530 0 0 {name=l49 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1060 500 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {starts Mtop at ON rise} 980 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 500 0 0 {name=Mhold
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
C {lab_pin.sym} 1480 470 0 0 {name=l53 sig_type=std_logic lab=lift}
C {lab_pin.sym} 1440 500 2 0 {name=l54 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1480 530 0 0 {name=l55 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1480 500 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {keeps Mtop gate at IN} 1400 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 500 0 0 {name=Mprotect
W=8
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
C {lab_pin.sym} 1900 470 0 0 {name=l59 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1860 500 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 530 0 0 {name=l61 sig_type=std_logic lab=guard}
C {lab_pin.sym} 1900 500 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {limits Moff drain to VDD, 8 um so guard trails the falling gate} 1820 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=Moff
W=2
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
C {lab_pin.sym} 2320 470 0 0 {name=l65 sig_type=std_logic lab=guard}
C {lab_pin.sym} 2280 500 2 0 {name=l66 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 2320 530 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 500 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {gate to VSS when off, 2 um, weaker than Mprotect} 2240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=Mpreset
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
C {lab_pin.sym} 640 770 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 800 2 0 {name=l76 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 640 830 0 0 {name=l77 sig_type=std_logic lab=release}
C {lab_pin.sym} 640 800 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {release to VDD - Vt while off} 560 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=Msense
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
C {lab_pin.sym} 1060 770 0 0 {name=l79 sig_type=std_logic lab=release}
C {lab_pin.sym} 1020 800 2 0 {name=l80 sig_type=std_logic lab=guard}
C {lab_pin.sym} 1060 830 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 800 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {clears release once guard follows the gate up} 980 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=Mkeep
W=16
L=0.15
nf=4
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
C {lab_pin.sym} 220 770 0 0 {name=l71 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 180 800 2 0 {name=l72 sig_type=std_logic lab=release}
C {lab_pin.sym} 220 830 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {bottom plate at VSS until the gate is up, 16 um for a 60 mV dip} 140 860 0 0 0.2 0.2 {}
