hastyhold frozen in hold: loop gain and noise

.include $ROOT/cells/hh_core.spice
.include $ROOT/cells/hastyhold.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/frozen_hold.spice

* bench thermometer for the kT/C term
btemperature temperature 0 v = temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(gatep) v(gaten) i(vprobe_p) i(vprobe_n) i(vprobe_fp) i(vprobe_fn) v(temperature) v(node_xp) v(node_xn) v(node_vcmfb) v(node_gate_p) v(node_top_p) v(node_gate_n) v(node_top_n) v(node_ap) v(node_an)
tran 0.05n 376n 0 0.25n

* hold the floating nodes where the transient left them
* Each is altered with the vector itself, because $&value keeps six digits, and 1 uV on
* a summing node moves the frozen output by 20 mV where the gain is 87 dB (ff, -40 C).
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

* summing nodes through every hold, for the common-mode check
linearize v(clk) v(node_xp) v(node_xn)
let clk = v(clk)
let xp = v(node_xp)
let xn = v(node_xn)
wrdata cm.txt clk xp xn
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

* sampled capacitance, four units a side
let cs_p = 4 * @c.xcs_unit.c1[capacitance]
let cs_n = 4 * @c.xcs_unit.c1[capacitance]
let temperature_c = v(temperature)
set cs_p = $&cs_p
set cs_n = $&cs_n
set temperature_c = $&temperature_c

* differential hold loop, probe driven in antiphase
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
alter @vprobe_n[acphase] = 180
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
ac dec 40 1k 10g
let v1 = (v(outp) - v(outn)) / 2
let i1 = (i(vprobe_p) - i(vprobe_n)) / 2
let v1r = real(v1)
let v1i = imag(v1)
let i1r = real(i1)
let i1i = imag(i1)
wrdata loop_dm_v.txt v1r v1i i1r i1i

* feedback factor from the voltage injection at 1 MHz
let beta_all = abs((v(node_xp) - v(node_xn)) / (v(outp) - v(outn)))
meas ac beta find beta_all at=1e6
set beta = $&beta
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

* output common-mode loop, probe driven in phase
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
alter @vprobe_n[acphase] = 0
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
ac dec 40 1k 10g
let v1 = (v(outp) + v(outn)) / 2
let i1 = (i(vprobe_p) + i(vprobe_n)) / 2
let v1r = real(v1)
let v1i = imag(v1)
let i1r = real(i1)
let i1i = imag(i1)
wrdata loop_cm_out_v.txt v1r v1i i1r i1i
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
alter @iprobe_n[acphase] = 0
ac dec 40 1k 10g
let v2 = (v(outp) + v(outn)) / 2
let i2 = (i(vprobe_p) + i(vprobe_n)) / 2
let v2r = real(v2)
let v2i = imag(v2)
let i2r = real(i2)
let i2i = imag(i2)
wrdata loop_cm_out_i.txt v2r v2i i2r i2i

* first-stage common-mode loop, broken between the cascode drains and the second-stage gates
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_fp[acmag] = 1
alter @vprobe_fn[acmag] = 1
ac dec 40 1k 10g
let v1 = (v(gatep) + v(gaten)) / 2
let i1 = (i(vprobe_fp) + i(vprobe_fn)) / 2
let v1r = real(v1)
let v1i = imag(v1)
let i1r = real(i1)
let i1i = imag(i1)
wrdata loop_cm_first_v.txt v1r v1i i1r i1i
alter @vprobe_fp[acmag] = 0
alter @vprobe_fn[acmag] = 0
alter @iprobe_fp[acmag] = 1
alter @iprobe_fn[acmag] = 1
ac dec 40 1k 10g
let v2 = (v(gatep) + v(gaten)) / 2
let i2 = (i(vprobe_fp) + i(vprobe_fn)) / 2
let v2r = real(v2)
let v2i = imag(v2)
let i2r = real(i2)
let i2i = imag(i2)
wrdata loop_cm_first_i.txt v2r v2i i2r i2i

* output noise of the frozen hold; the input switches are open, so it is the OTA and switches alone
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_fp[acmag] = 0
alter @iprobe_fn[acmag] = 0
delete all
noise v(outp, outn) vin_p dec 20 1k 10g 1
let onoise = onoise_total
echo "onoise_total $&onoise" > noise.txt
echo "beta $beta" >> noise.txt
echo "cs_p $cs_p" >> noise.txt
echo "cs_n $cs_n" >> noise.txt
echo "temperature_c $temperature_c" >> noise.txt

* integrated output noise of every device, for the breakdown
print all > contributions.txt
.endc
.end
