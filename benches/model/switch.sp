hastyhold model block: input switches and charge injection of the core

* Run by the model bench, which puts the corner's header and cells ahead of this deck.
* Built from the core_ron bench. Each resistance probe steps 100 uA into a closed switch
* 10 ns after it closes and reads the drop 14 ns later.
.subckt ronprobe vdd ph1 ph1b ph2 ph2b level=0.9 idiff=0
Vinp inp 0 {level}
Vinn inn 0 {level}
Voutp outp 0 {vdd/2}
Voutn outn 0 {vdd/2}
Vcmx cmx 0 0.45
Xcore vdd 0 inp inn outp outn xp xn cmx ph1 ph1b vdd 0 ph2 ph2b hh_core
Iap xcore.ap 0 PWL(0 0 30n 0 30.1n 100u)
Ian xcore.an 0 PWL(0 0 30n 0 30.1n 100u)
Idiff xn xp PWL(0 0 30n 0 30.1n {idiff})
.ends

* Each sampling probe tracks a differential level, opens PH1E at 40 ns and PH1 0.35 ns later,
* so the summing nodes float with the charge that the bottom-plate switches left on them.
.subckt sampleprobe vdd ph1 ph1b ph1e ph1eb off offb level=0
Vinp inp 0 {0.9 + level}
Vinn inn 0 {0.9 - level}
Voutp outp 0 {vdd/2}
Voutn outn 0 {vdd/2}
Vcmx cmx 0 0.45
Xcore vdd 0 inp inn outp outn xp xn cmx ph1 ph1b ph1e ph1eb off offb hh_core
.ends

* supply and phases through 50 ohm
Vdd vdd 0 {vdd}
Von onsrc 0 PWL(0 0 20n 0 20.1n {vdd})
Ron onsrc on 50
Vonb onbsrc 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
Ronb onbsrc onb 50
Voff off 0 0
Voffb offb 0 {vdd}
Vph1 ph1src 0 PWL(0 0 20n 0 20.1n {vdd} 40.35n {vdd} 40.45n 0)
Rph1 ph1src ph1 50
Vph1b ph1bsrc 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 40.35n 0 40.45n {vdd})
Rph1b ph1bsrc ph1b 50
Vph1e ph1esrc 0 PWL(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
Rph1e ph1esrc ph1e 50
Vph1eb ph1ebsrc 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd})
Rph1eb ph1ebsrc ph1eb 50

* input switches, INP to AP and INN to AN, 0.65 to 1.15 V
Xron1 vdd on onb off offb ronprobe level=0.65
Xron2 vdd on onb off offb ronprobe level=0.775
Xron3 vdd on onb off offb ronprobe level=0.90 idiff=100u
Xron4 vdd on onb off offb ronprobe level=1.025
Xron5 vdd on onb off offb ronprobe level=1.15

* sampling at three differential levels, +/-0.25 V a side
Xsample1 vdd ph1 ph1b ph1e ph1eb off offb sampleprobe level=-0.25
Xsample2 vdd ph1 ph1b ph1e ph1eb off offb sampleprobe level=0
Xsample3 vdd ph1 ph1b ph1e ph1eb off offb sampleprobe level=0.25

* one sampling-capacitor unit at the corner, both plates on ground
xcs_unit 0 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1

.control
set num_threads=1
option noinit
tran 0.1n 45n

* on-resistance of each input switch
foreach k 1 2 3 4 5
  let level = v(xron{$k}.inp)
  let drop_p = (v(xron{$k}.inp) - v(xron{$k}.xcore.ap)) / 100u
  let drop_n = (v(xron{$k}.inn) - v(xron{$k}.xcore.an)) / 100u
  meas tran level_at find level at=29n
  meas tran r_p find drop_p at=44n
  meas tran r_n find drop_n at=44n
  echo "$&level_at $&r_p $&r_n" >> ron.txt
end

* bottom-plate switch across the summing nodes
let drop_bottom = (v(xron3.xp) - v(xron3.xn)) / 100u
meas tran r_bottom find drop_bottom at=44n
echo "r_bottom $&r_bottom" > switch.txt
let unit = @c.xcs_unit.c1[capacitance]
echo "cs_unit_f $&unit" >> switch.txt

* summing-node step from PH1E opening, read before PH1 opens
foreach k 1 2 3
  let level = (v(xsample{$k}.inp) - v(xsample{$k}.inn)) / 2
  meas tran level_at find level at=39n
  meas tran xp_before find v(xsample{$k}.xp) at=39.9n
  meas tran xn_before find v(xsample{$k}.xn) at=39.9n
  meas tran xp_after find v(xsample{$k}.xp) at=40.33n
  meas tran xn_after find v(xsample{$k}.xn) at=40.33n
  let step_p = xp_after - xp_before
  let step_n = xn_after - xn_before
  echo "$&level_at $&step_p $&step_n" >> injection.txt
end
.endc
.end
