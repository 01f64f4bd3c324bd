v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped NMOS switch} -200 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 2 0 {name=p1 lab=VDD}
C {iopin.sym} -200 860 2 0 {name=p2 lab=VSS}
C {ipin.sym} 240 760 0 0 {name=p3 lab=IN}
C {opin.sym} 680 760 0 0 {name=p4 lab=OUT}
C {ipin.sym} 400 460 0 0 {name=p5 lab=ON}
C {ipin.sym} -240 100 0 0 {name=p6 lab=ONB}
C {sky130_fd_pr/nfet_01v8.sym} 560 740 3 1 {name=Mswitch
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
T {34 ohm at ss 85 C, limit 40} 500 780 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=Cboot model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF, boost 0.88 of VDD} 110 280 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 280 120 0 0 {name=Mcharge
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
T {recharge in off phase} 380 100 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 80 660 0 0 {name=Mdischarge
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
T {bottom plate to VSS} 40 700 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 380 660 0 0 {name=Minput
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
T {bottom plate to IN} 300 700 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 780 300 0 0 {name=Mtop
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
T {top plate to gate, 5 um sets the
turn-on current Mkeep must sink} 880 280 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 480 300 0 0 {name=Mpullup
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
T {Mtop off while gate low} 440 340 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 480 460 0 0 {name=Mstart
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
T {starts Mtop at ON rise} 380 490 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 460 0 1 {name=Mhold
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
T {keeps Mtop gate at IN} 660 500 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 980 460 0 0 {name=Mprotect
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
T {limits Moff drain to VDD, 8 um so
guard trails the falling gate} 1080 440 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 980 660 0 0 {name=Moff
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
T {gate to VSS when off, 2 um, weaker
than Mprotect} 1080 640 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1180 120 0 0 {name=Mpreset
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
T {release to VDD - Vt while off} 1280 100 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1180 300 0 0 {name=Msense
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
T {clears release once guard follows
the gate up} 1280 280 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} -120 660 0 0 {name=Mkeep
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
T {bottom plate at VSS until the gate
is up, 16 um for a 60 mV dip} -160 700 0 0 0.18 0.18 {layer=8}
N -200 0 1400 0 {lab=VDD}
N -200 860 1400 860 {lab=VSS}
N -100 560 680 560 {lab=bottom}
N 300 200 800 200 {lab=top}
N 800 330 800 680 {lab=gate}
N 800 680 560 680 {lab=gate}
N 560 680 560 720 {lab=gate}
N 720 460 800 460 {lab=gate}
N 800 400 1000 400 {lab=gate}
N 1000 400 1000 430 {lab=gate}
N 240 760 530 760 {lab=IN}
N 400 690 400 760 {lab=IN}
N 590 760 680 760 {lab=OUT}
N 460 460 400 460 {lab=ON}
N 300 150 300 200 {lab=top}
N 300 270 300 200 {lab=top}
N 500 270 500 200 {lab=top}
N 800 270 800 200 {lab=top}
N 100 630 100 560 {lab=bottom}
N -100 630 -100 560 {lab=bottom}
N 400 630 400 560 {lab=bottom}
N 500 490 500 560 {lab=bottom}
N 680 490 680 560 {lab=bottom}
N 300 330 300 560 {lab=bottom}
N 500 430 500 330 {lab=lift}
N 680 430 500 430 {lab=lift}
N 760 300 760 430 {lab=lift}
N 760 430 680 430 {lab=lift}
N 1000 630 1000 490 {lab=guard}
N 1160 300 1160 490 {lab=guard}
N 1160 490 1000 490 {lab=guard}
N 1200 270 1200 150 {lab=release}
N 300 90 300 0 {lab=VDD}
N 1200 90 1200 0 {lab=VDD}
N 100 690 100 860 {lab=VSS}
N -100 690 -100 860 {lab=VSS}
N 1000 690 1000 860 {lab=VSS}
N 1200 330 1200 860 {lab=VSS}
N 260 120 240 120 {lab=gate}
N 300 120 300 150 {lab=top}
N 60 660 40 660 {lab=ONB}
N 100 660 100 690 {lab=VSS}
N -140 660 -160 660 {lab=release}
N -100 660 -100 690 {lab=VSS}
N 360 660 340 660 {lab=gate}
N 460 300 440 300 {lab=gate}
N 500 300 500 270 {lab=top}
N 800 300 800 270 {lab=top}
N 560 760 560 780 {lab=VSS}
N 960 460 940 460 {lab=VDD}
N 960 660 940 660 {lab=ONB}
N 1000 660 1000 690 {lab=VSS}
N 1160 120 1140 120 {lab=ONB}
N 1200 300 1200 330 {lab=VSS}
C {lab_pin.sym} 240 120 0 0 {name=l1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 40 660 0 0 {name=l2 sig_type=std_logic lab=ONB}
C {lab_pin.sym} -160 660 0 0 {name=l3 sig_type=std_logic lab=release}
C {lab_pin.sym} 340 660 0 0 {name=l4 sig_type=std_logic lab=gate}
C {lab_pin.sym} 400 660 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 300 0 0 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 500 460 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 460 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 780 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 460 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 460 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 660 0 0 {name=l12 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1140 120 0 0 {name=l13 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1200 120 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 290 560 0 0 {name=l15 sig_type=std_logic lab=bottom}
C {lab_wire.sym} 680 680 0 0 {name=l16 sig_type=std_logic lab=gate}
C {lab_wire.sym} 1080 490 0 0 {name=l17 sig_type=std_logic lab=guard}
C {lab_wire.sym} 590 430 0 0 {name=l18 sig_type=std_logic lab=lift}
C {lab_wire.sym} 1200 210 1 0 {name=l19 sig_type=std_logic lab=release}
C {lab_wire.sym} 550 200 0 0 {name=l20 sig_type=std_logic lab=top}
