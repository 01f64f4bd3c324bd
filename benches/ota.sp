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

* hold common mode where it settles, then 0.1 V below and above it
* In hold the summing nodes sit at VCMX + beta (VOCM - VINcm), so the input common mode is moved
* by 0.1 V / 0.83, the differential beta, as a driver with an offset common mode would move it.
* The common-mode factor differs a little (the tail follows the summing nodes, and the output
* common mode follows the input one where the second stage is weak). The reader voids a run
* whose shift misses 0.1 V by more than 10 mV, so a hold that misses it by more than 8 mV is
* run once more with the input shift scaled by the miss. No bench source touches the summing
* nodes.
foreach place 0 1 -1
  if $place gt 0
    set where = low
  else
    set where = high
  end

  * hold +0.5 V, then -0.5 V, differential at the output
  foreach half 0.25 -0.25
    let offset = $place
    let move = offset * 0.1 / 0.83
    set move = $&move
    let level = $half
    if level gt 0
      set polarity = pos
    else
      set polarity = neg
    end
    if offset eq 0
      set tag = $polarity
    else
      set tag = {$where}_{$polarity}
    end

    repeat 2
      reset
      let common = 0.9 + $move
      let high = common + $half
      let low = common - $half
      alter vin_p dc = $&high
      alter vin_n dc = $&low

      * run the shifted holds 300 ns longer
      * At ff, -40 C with the common mode 0.1 V up, the summing nodes still crept by 1 uV over the
      * last 50 ns of a 100 ns hold, which put the frozen output 15 mV from the transient.
      if $place eq 0
        tran 0.05n 376n 0 0.25n
      else
        tran 0.05n 676n 0 0.25n
      end

      * keep the settled common mode, or check the shift against it
      let last = length(time) - 1
      let reached = (v(node_xp)[last] + v(node_xn)[last]) / 2
      if $place eq 0
        if $half gt 0
          set settled_pos = $&reached
        else
          set settled_neg = $&reached
        end
        break
      end
      if $half gt 0
        let shift = reached - $settled_pos
      else
        let shift = reached - $settled_neg
      end
      let wanted = -0.1 * $place
      if abs(shift - wanted) le 0.008
        break
      end
      let move = $move * wanted / shift
      echo "ota: {$tag} hold moved $&shift V, input shift now $&move V"
      set move = $&move
    end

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
    wrdata cm_{$tag}.txt clk xp xn
    op

    * compare operating point with transient
    foreach name xp xn vcmfb gate_p top_p gate_n top_n
      let held = @vhold_{$name}[dc]
      let frozen = v(node_{$name})
      echo "$name $&held $&frozen" >> holds_{$tag}.txt
    end
    let frozen = v(node_ap)
    echo "ap $tran_ap $&frozen" >> holds_{$tag}.txt
    let frozen = v(node_an)
    echo "an $tran_an $&frozen" >> holds_{$tag}.txt

    * drain-source headroom over vdsat of the first stage, worse side
    let load_p = @m.xdut.xota.xmload_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xmload_p.msky130_fd_pr__nfet_01v8[vdsat]
    let load_n = @m.xdut.xota.xmload_n.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xmload_n.msky130_fd_pr__nfet_01v8[vdsat]
    let cascode_p = @m.xdut.xota.xmpcasc_p.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xota.xmpcasc_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let cascode_n = @m.xdut.xota.xmpcasc_n.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xota.xmpcasc_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let input_p = @m.xdut.xota.xminput_p.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xota.xminput_p.msky130_fd_pr__pfet_01v8[vdsat]
    let input_n = @m.xdut.xota.xminput_n.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xota.xminput_n.msky130_fd_pr__pfet_01v8[vdsat]
    let ncascode_p = @m.xdut.xota.xmncasc_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xmncasc_p.msky130_fd_pr__nfet_01v8[vdsat]
    let ncascode_n = @m.xdut.xota.xmncasc_n.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xmncasc_n.msky130_fd_pr__nfet_01v8[vdsat]
    let load_mv = 1e3 * ((load_p lt load_n) * load_p + (load_p ge load_n) * load_n)
    let cascode_mv = 1e3 * ((cascode_p lt cascode_n) * cascode_p + (cascode_p ge cascode_n) * cascode_n)
    let input_mv = 1e3 * ((input_p lt input_n) * input_p + (input_p ge input_n) * input_n)
    let ncascode_mv = 1e3 * ((ncascode_p lt ncascode_n) * ncascode_p + (ncascode_p ge ncascode_n) * ncascode_n)
    let tail_mv = 1e3 * (@m.xdut.xota.xmtail.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xota.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
    echo "mload_margin_{$tag}_mv = $&load_mv"
    echo "mpcasc_margin_{$tag}_mv = $&cascode_mv"
    echo "minput_margin_{$tag}_mv = $&input_mv"
    echo "mncasc_margin_{$tag}_mv = $&ncascode_mv"
    echo "mtail_margin_{$tag}_mv = $&tail_mv"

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
    wrdata gain_{$tag}.txt outr outi inr ini
    alter @vprobe_p[acmag] = 0
    alter @vprobe_n[acmag] = 0
    destroy all
  end
end
.endc
.end
