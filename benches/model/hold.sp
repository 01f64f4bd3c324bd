hastyhold model block: frozen hold loop

* Run by the model bench, which puts the corner's header and cells ahead of this deck.
* The core comes from the cells, so this deck does not include cells/hh_core.spice.
.include $ROOT/cells/hastyhold.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/frozen_hold.spice

btemperature temperature 0 v = temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(otap) v(otan) i(vprobe_p) i(vprobe_n) v(temperature) v(node_xp) v(node_xn) v(node_vcmfb)
+ v(node_gate_p) v(node_top_p) v(node_gate_n) v(node_top_n) v(node_ap) v(node_an)
tran 0.05n 376n 0 0.25n

* freeze the floating nodes where the transient left them
let last = length(time) - 1
foreach name xp xn vcmfb gate_p top_p gate_n top_n
  let value = v(node_{$name})[last]
  alter vhold_{$name} dc = value
  alter rhold_{$name} 1
end
let value = v(node_ap)[last]
set tran_ap = $&value
let value = v(node_an)[last]
set tran_an = $&value
foreach name xp xn vcmfb
  alter rinit_{$name} 1e15
end
let xp_mid = v(node_xp)[last]
let xn_mid = v(node_xn)[last]
set xp_mid = $&xp_mid
set xn_mid = $&xn_mid
op

* compare operating point with transient
foreach name xp xn vcmfb gate_p top_p gate_n top_n
  let held = @vhold_{$name}[dc]
  let frozen = v(node_{$name})
  echo "$name $&held $&frozen" >> holds.txt
end
let frozen = v(node_ap)
echo "ap $tran_ap $&frozen" >> holds.txt
let frozen = v(node_an)
echo "an $tran_an $&frozen" >> holds.txt

* slewing currents and capacitors of the OTA
let tail = abs(@m.xdut.xota.xmtail.msky130_fd_pr__pfet_01v8[id])
let source = abs(@m.xdut.xota.xmsource_n.msky130_fd_pr__pfet_01v8[id])
let miller = @c.xdut.xota.xcmiller_n.c1[capacitance]
let internal = @c.xdut.xota.xcload_n.c1[capacitance]
let mdac = @c.xload_p.c1[capacitance]
let unit = @c.xcs_unit.c1[capacitance]
let temperature_c = v(temperature)
echo "tail_a $&tail" > block.txt
echo "source_a $&source" >> block.txt
echo "miller_f $&miller" >> block.txt
echo "internal_load_f $&internal" >> block.txt
echo "mdac_load_f $&mdac" >> block.txt
echo "cs_unit_f $&unit" >> block.txt
echo "temperature_c $&temperature_c" >> block.txt

* open-loop gain at the settled point
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
alter @vprobe_n[acphase] = 180
ac lin 1 10 10
let gain_mid = abs((v(otap) - v(otan)) / (v(node_xp) - v(node_xn)))
echo "gain_mid $&gain_mid" >> block.txt
set gain_mid = $&gain_mid

* differential loop, probe driven in antiphase
ac dec 40 1k 10g
let v1 = (v(outp) - v(outn)) / 2
let i1 = (i(vprobe_p) - i(vprobe_n)) / 2
let v1r = real(v1)
let v1i = imag(v1)
let i1r = real(i1)
let i1i = imag(i1)
wrdata loop_dm_v.txt v1r v1i i1r i1i
let beta_all = abs((v(node_xp) - v(node_xn)) / (v(outp) - v(outn)))
meas ac beta find beta_all at=1e6
echo "beta $&beta" >> block.txt
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
alter @iprobe_n[acphase] = 180
ac dec 40 1k 10g
let v2 = (v(outp) - v(outn)) / 2
let i2 = (i(vprobe_p) - i(vprobe_n)) / 2
let v2r = real(v2)
let v2i = imag(v2)
let i2r = real(i2)
let i2i = imag(i2)
wrdata loop_dm_i.txt v2r v2i i2r i2i

* output common mode into the differential output, probe driven in phase
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
alter @vprobe_n[acphase] = 0
ac lin 1 1e6 1e6
let common = (v(outp) + v(outn)) / 2
let differential = v(outp) - v(outn)
let ratio = real(differential / common)
echo "cm_to_dm $&ratio" >> block.txt
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0

* output noise of the frozen hold
delete all
noise v(outp, outn) vin_p dec 20 1k 10g
let onoise = onoise_total
echo "onoise_total $&onoise" >> block.txt

* DC transfer: sweep XP across the frozen point and read the output
* XN stays put, so the summing-node common mode moves by half the sweep, a few uV.
let span = 0.6 / $gain_mid
let low = $xp_mid - span
let high = $xp_mid + span
let step = span / 6
dc vhold_xp $&low $&high $&step
let summing = v(node_xp) - v(node_xn)
let out = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
wrdata transfer.txt summing out common
.endc
.end
