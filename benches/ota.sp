OTA open-loop gain in the hold loop at full-scale output

.include $ROOT/cells/hh_core.spice
.include $ROOT/cells/hastyhold.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/frozen_hold.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(otap) v(otan) v(node_xp) v(node_xn) v(node_vcmfb) v(node_gate_p) v(node_top_p) v(node_gate_n) v(node_top_n) v(node_ap) v(node_an)

* hold +0.5 V, then -0.5 V, differential at the output
foreach half 0.25 -0.25
  reset
  let level = $half
  if level gt 0
    set polarity = pos
  else
    set polarity = neg
  end
  let high = 0.9 + level
  let low = 0.9 - level
  alter vin_p dc = $&high
  alter vin_n dc = $&low

  * Tighten reltol for the transient only. At reltol 1e-4 its end point is up to 20 mV from
  * the frozen operating point at full-scale output (ff, -40 C, 87 dB), which voids the run.
  option reltol=1e-6
  tran 0.05n 376n 0 0.25n
  option reltol=1e-4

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
  wrdata cm_{$polarity}.txt clk xp xn
  op

  * compare operating point with transient
  foreach name xp xn vcmfb gate_p top_p gate_n top_n
    let held = @vhold_{$name}[dc]
    let frozen = v(node_{$name})
    echo "$name $&held $&frozen" >> holds_{$polarity}.txt
  end
  let frozen = v(node_ap)
  echo "ap $tran_ap $&frozen" >> holds_{$polarity}.txt
  let frozen = v(node_an)
  echo "an $tran_an $&frozen" >> holds_{$polarity}.txt

  * drain-source headroom of the first-stage loads and PMOS cascodes
  let load_p = @m.xdut.xota.xmload_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xmload_p.msky130_fd_pr__nfet_01v8[vdsat]
  let load_n = @m.xdut.xota.xmload_n.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xmload_n.msky130_fd_pr__nfet_01v8[vdsat]
  let cascode_p = @m.xdut.xota.xmpcasc_p.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xota.xmpcasc_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let cascode_n = @m.xdut.xota.xmpcasc_n.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xota.xmpcasc_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let load_mv = 1e3 * ((load_p lt load_n) * load_p + (load_p ge load_n) * load_n)
  let cascode_mv = 1e3 * ((cascode_p lt cascode_n) * cascode_p + (cascode_p ge cascode_n) * cascode_n)
  echo "mload_margin_{$polarity}_mv = $&load_mv"
  echo "mpcasc_margin_{$polarity}_mv = $&cascode_mv"

  * differential output against differential summing node, probe driven in antiphase
  alter @vprobe_p[acmag] = 1
  alter @vprobe_n[acmag] = 1
  alter @vprobe_n[acphase] = 180
  ac dec 10 1 1k
  let output = v(otap) - v(otan)
  let summing = v(node_xp) - v(node_xn)
  let outr = real(output)
  let outi = imag(output)
  let inr = real(summing)
  let ini = imag(summing)
  wrdata gain_{$polarity}.txt outr outi inr ini
  alter @vprobe_p[acmag] = 0
  alter @vprobe_n[acmag] = 0
  destroy all
end
.endc
.end
