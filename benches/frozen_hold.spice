* hastyhold frozen in hold

* body with the OTA and first-stage outputs brought out, and a double-injection probe on each
xdut vdd vss inp inn outp outn otap otan fp fn gatep gaten clk iref pd hh_body
vprobe_p otap outp dc 0 ac 0
vprobe_n otan outn dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0
vprobe_fp fp gatep dc 0 ac 0
vprobe_fn fn gaten dc 0 ac 0
iprobe_fp 0 gatep dc 0 ac 0
iprobe_fn 0 gaten dc 0 ac 0

* inner nodes, named here only
* Each is reached through a 0 V source, so the decks use node_NAME. The core comes from its flat
* extraction, where a net inside a switch is joined to the instance name by an underscore.
vnode_xp node_xp xdut.xp dc 0
vnode_xn node_xn xdut.xn dc 0
vnode_vcmfb node_vcmfb xdut.vcmfb dc 0
vnode_vcmx node_vcmx xdut.vcmx dc 0
vnode_vcmb node_vcmb xdut.vcmb dc 0
vnode_vocm node_vocm xdut.vocm dc 0
vnode_ap node_ap xdut.xcore.ap dc 0
vnode_an node_an xdut.xcore.an dc 0
vnode_gate_p node_gate_p xdut.xcore.xflip_p_gate dc 0
vnode_top_p node_top_p xdut.xcore.xflip_p_top dc 0
vnode_gate_n node_gate_n xdut.xcore.xflip_n_gate dc 0
vnode_top_n node_top_n xdut.xcore.xflip_n_top dc 0

* start from the settled common modes
* For the operating point, which is taken in hold, bench-only sources hold XP and XN at VCMX and
* VCMFB - (OUTP + OUTN)/2 at VCMB - VOCM, the voltage that the CMFB sense and refresh
* capacitors share once that loop has settled. Each acts through 1 ohm and a 1e9 H inductor, so
* the transient runs free from that state. The decks open them before the frozen analyses.
einit_xp init_xp 0 vol='v(node_vcmx)'
rinit_xp node_xp path_init_xp 1 noisy=0
linit_xp path_init_xp init_xp 1e9
einit_xn init_xn 0 vol='v(node_vcmx)'
rinit_xn node_xn path_init_xn 1 noisy=0
linit_xn path_init_xn init_xn 1e9
einit_vcmfb init_vcmfb 0 vol='v(node_vcmb) + (v(outp) + v(outn))/2 - v(node_vocm)'
rinit_vcmfb node_vcmfb path_init_vcmfb 1 noisy=0
linit_vcmfb path_init_vcmfb init_vcmfb 1e9

* clock low at time zero and after each track phase, which starts at 1 ns + k 50 ns
* The operating point is taken in hold so that the input switches' bootstrap capacitors start
* charged. The sixth hold runs 100 ns so that the common mode is static when the transient ends,
* and every later analysis sees hold.
vclock clock_source 0 pwl(0 0 1n 0 1.1n {vdd} 26n {vdd} 26.1n 0 51n 0 51.1n {vdd} 76n {vdd} 76.1n 0
+ 101n 0 101.1n {vdd} 126n {vdd} 126.1n 0 151n 0 151.1n {vdd} 176n {vdd} 176.1n 0
+ 201n 0 201.1n {vdd} 226n {vdd} 226.1n 0 251n 0 251.1n {vdd} 276n {vdd} 276.1n 0)
vpd pd_source 0 0
vin_p inp_source 0 dc 0.9 ac 0
vin_n inn_source 0 dc 0.9 ac 0

* bench-only paths for the nodes that have no DC path in hold
* Each is a voltage source behind a 1e9 H inductor and a resistor that is 1e15 ohm during the
* transient and 1 ohm afterwards, with the source at the transient's final voltage. The
* operating point then holds these nodes exactly where the transient left them, while the
* inductor leaves them free above 1 Hz. A 1 Gohm path was tried first: the low-threshold CMFB
* switches leak enough that VCMFB moved 0.2 mV, which the output common mode multiplied by
* 650. The flip switches' gate and bootstrap nodes are held too, or their gates would fall to
* a DC level that may turn them off.
.param open=1e15
rhold_xp node_xp path_xp {open} noisy=0
lhold_xp path_xp hold_xp 1e9
vhold_xp hold_xp 0 dc 0
rhold_xn node_xn path_xn {open} noisy=0
lhold_xn path_xn hold_xn 1e9
vhold_xn hold_xn 0 dc 0
rhold_vcmfb node_vcmfb path_vcmfb {open} noisy=0
lhold_vcmfb path_vcmfb hold_vcmfb 1e9
vhold_vcmfb hold_vcmfb 0 dc 0
rhold_gate_p node_gate_p path_gate_p {open} noisy=0
lhold_gate_p path_gate_p hold_gate_p 1e9
vhold_gate_p hold_gate_p 0 dc 0
rhold_top_p node_top_p path_top_p {open} noisy=0
lhold_top_p path_top_p hold_top_p 1e9
vhold_top_p hold_top_p 0 dc 0
rhold_gate_n node_gate_n path_gate_n {open} noisy=0
lhold_gate_n path_gate_n hold_gate_n 1e9
vhold_gate_n hold_gate_n 0 dc 0
rhold_top_n node_top_n path_top_n {open} noisy=0
lhold_top_n path_top_n hold_top_n 1e9
vhold_top_n hold_top_n 0 dc 0

* one sampling-capacitor unit at the corner, for the kT/C term
* The extracted core renumbers its capacitors, so Cs is taken as the schematic's four 12 x 12 um
* units a side, which LVS holds the layout to. This unit is bench-only, with both plates on
* ground so that it leaves no floating node.
xcs_unit 0 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
