Core switch resistance over the signal range

* One core for each level and switch. The current steps are applied 10 ns after
* the switches close and read 14 ns later, at the end of a 24 ns phase.
.subckt coreprobe vdd ph1 ph1b ph2 ph2b cmx_level level=0.9 out=0.9 shift=0 iap=0 idiff=0 icm=0
Vinp inp 0 {level}
Vinn inn 0 {level}
Voutp outp 0 {out}
Voutn outn 0 {out}
Ecmx cmx cmx_shift cmx_level 0 1
Vshift cmx_shift 0 {shift}
Xcore vdd 0 inp inn outp outn xp xn cmx ph1 ph1b vdd 0 ph2 ph2b hh_core
Iap xcore.ap 0 PWL(0 0 30n 0 30.1n {iap})
Ian xcore.an 0 PWL(0 0 30n 0 30.1n {iap})
Idiff xn xp PWL(0 0 30n 0 30.1n {idiff})
Icmp cmx xp PWL(0 0 30n 0 30.1n {icm})
Icmn cmx xn PWL(0 0 30n 0 30.1n {icm})
.ends

* supply and phases
Vdd vdd 0 {vdd}
Von onsrc 0 PWL(0 0 20n 0 20.1n {vdd})
Ron onsrc on 50
Vonb onbsrc 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
Ronb onbsrc onb 50
Voff off 0 0
Voffb offb 0 {vdd}

* VCMX from the bias block
* Take VCMX from hh_bias at the corner, because it runs from 0.27 V (ss, -40 C) to
* 0.46 V (ff, -40 C) and a fixed sweep reads the bottom-plate switch at levels where
* it never works. The probes copy it through followers, so their currents do not load it.
.include $ROOT/build/netlist/hh_bias.spice
Vreference reference_supply 0 {vdd}
Iref reference_supply iref 20u
Xbias vdd 0 iref 0 vbp vbpc vbnc vbn vcmo1 vcmx vocm vcmb hh_bias

* input switches, INP to AP and INN to AN, 0.65 to 1.15 V; the first three
* also carry the bottom-plate and common-mode switch currents, VCMX +/- 0.1 V
Xin1 vdd on onb off offb vcmx coreprobe level=0.65 iap=100u shift=-0.1 idiff=100u icm=10u
Xin2 vdd on onb off offb vcmx coreprobe level=0.70 iap=100u shift=0 idiff=100u icm=10u
Xin3 vdd on onb off offb vcmx coreprobe level=0.75 iap=100u shift=0.1 idiff=100u icm=10u
Xin4 vdd on onb off offb vcmx coreprobe level=0.80 iap=100u
Xin5 vdd on onb off offb vcmx coreprobe level=0.85 iap=100u
Xin6 vdd on onb off offb vcmx coreprobe level=0.90 iap=100u
Xin7 vdd on onb off offb vcmx coreprobe level=0.95 iap=100u
Xin8 vdd on onb off offb vcmx coreprobe level=1.00 iap=100u
Xin9 vdd on onb off offb vcmx coreprobe level=1.05 iap=100u
Xin10 vdd on onb off offb vcmx coreprobe level=1.10 iap=100u
Xin11 vdd on onb off offb vcmx coreprobe level=1.15 iap=100u

* flip switches, OUTP to AP and OUTN to AN, VOCM +/- 0.3 V
Xflip1 vdd off offb on onb vcmx coreprobe out={vdd/2-0.30} iap=100u
Xflip2 vdd off offb on onb vcmx coreprobe out={vdd/2-0.20} iap=100u
Xflip3 vdd off offb on onb vcmx coreprobe out={vdd/2-0.10} iap=100u
Xflip4 vdd off offb on onb vcmx coreprobe out={vdd/2} iap=100u
Xflip5 vdd off offb on onb vcmx coreprobe out={vdd/2+0.10} iap=100u
Xflip6 vdd off offb on onb vcmx coreprobe out={vdd/2+0.20} iap=100u
Xflip7 vdd off offb on onb vcmx coreprobe out={vdd/2+0.30} iap=100u

.control
set num_threads=1
option noinit
* The run is quasi-static, so a 0.1 ns step cap reads the same as 20 ps to 0.01 ohm
tran 0.1n 45n

* bootstrapped switches, both sides
let worst_input = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11
  let drop_p = (v(xin{$k}.inp) - v(xin{$k}.xcore.ap)) / 100u
  let drop_n = (v(xin{$k}.inn) - v(xin{$k}.xcore.an)) / 100u
  meas tran r_p find drop_p at=44n
  meas tran r_n find drop_n at=44n
  if r_p > worst_input
    let worst_input = r_p
  end
  if r_n > worst_input
    let worst_input = r_n
  end
end
let worst_flip = 0
foreach k 1 2 3 4 5 6 7
  let drop_p = (v(xflip{$k}.outp) - v(xflip{$k}.xcore.ap)) / 100u
  let drop_n = (v(xflip{$k}.outn) - v(xflip{$k}.xcore.an)) / 100u
  meas tran r_p find drop_p at=44n
  meas tran r_n find drop_n at=44n
  if r_p > worst_flip
    let worst_flip = r_p
  end
  if r_n > worst_flip
    let worst_flip = r_n
  end
end

* plain switches: the differential drop reads Mbottom beside the two Mcm in
* series, the common-mode drop reads one Mcm
let worst_bottom = 0
let worst_cm = 0
foreach k 1 2 3
  let drop_bottom = (v(xin{$k}.xp) - v(xin{$k}.xn)) / 100u
  let drop_cm = ((v(xin{$k}.xp) + v(xin{$k}.xn)) / 2 - v(xin{$k}.cmx)) / 10u
  meas tran r_bottom find drop_bottom at=44n
  meas tran r_cm find drop_cm at=44n
  if r_bottom > worst_bottom
    let worst_bottom = r_bottom
  end
  if r_cm > worst_cm
    let worst_cm = r_cm
  end
end

meas tran vcmx_level find v(vcmx) at=44n
echo "vcmx_v = $&vcmx_level"
echo "ron_input_max = $&worst_input"
echo "ron_flip_max = $&worst_flip"
echo "ron_bottom_max = $&worst_bottom"
echo "ron_cm_max = $&worst_cm"
.endc
.end
