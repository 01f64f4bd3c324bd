CMFB switch on-resistance over the signal range

* The core's own switches are read on the drawn core by benches/core_ron.sp.

* CMFB transmission gate, sized as in hh_cmfb
.subckt gateprobe vdd level=0.9
Vlevel in 0 {level}
XMnmos in vdd out 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpmos out 0 in vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iload out 0 10u
.ends

* supply
Vdd vdd 0 {vdd}

* CMFB switches at the output and at the reference side
Xout1 vdd gateprobe level={vdd/2-0.30}
Xout2 vdd gateprobe level={vdd/2-0.15}
Xout3 vdd gateprobe level={vdd/2}
Xout4 vdd gateprobe level={vdd/2+0.15}
Xout5 vdd gateprobe level={vdd/2+0.30}
Xref1 vdd gateprobe level=0.6
Xref2 vdd gateprobe level=0.8
Xref3 vdd gateprobe level=1.0
Xref4 vdd gateprobe level=1.2
Xref5 vdd gateprobe level=1.4

.control
set num_threads=1
option noinit
tran 20p 45n

* CMFB transmission gates
let worst_cmfb_out = 0
let worst_cmfb_ref = 0
foreach k 1 2 3 4 5
  let drop_out = (v(xout{$k}.in) - v(xout{$k}.out)) / 10u
  let drop_ref = (v(xref{$k}.in) - v(xref{$k}.out)) / 10u
  meas tran r_cmfb_out find drop_out at=44n
  meas tran r_cmfb_ref find drop_ref at=44n
  if r_cmfb_out > worst_cmfb_out
    let worst_cmfb_out = r_cmfb_out
  end
  if r_cmfb_ref > worst_cmfb_ref
    let worst_cmfb_ref = r_cmfb_ref
  end
end

echo "ron_cmfb_out_max = $&worst_cmfb_out"
echo "ron_cmfb_ref_max = $&worst_cmfb_ref"
.endc
.end
