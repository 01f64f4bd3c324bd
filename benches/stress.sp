hastyhold bootstrapped-switch stress at full scale

.include $ROOT/cells/hh_core.spice
.include $ROOT/cells/hastyhold.spice
.include $ROOT/benches/fixture.spice

xdut vdd vss inp inn outp outn clk iref pd hastyhold

* start from the settled common modes
.include $ROOT/benches/initial.spice

vclock clock_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 24.9n 50n)
vpd pd_source 0 0

* two cycles at zero, then full-scale steps (+/-0.5 V differential) of alternating sign
* Each level changes 0.5 ns after a CLK rise, so every switch turns on at both ends of its range.
vin_p inp_source 0 pwl(0 0.9 101.5n 0.900 101.6n 1.150 151.5n 1.150 151.6n 0.650
+ 201.5n 0.650 201.6n 1.150 251.5n 1.150 251.6n 0.650 301.5n 0.650 301.6n 1.150 351.5n 1.150 351.6n 0.650
+ 401.5n 0.650 401.6n 1.150 451.5n 1.150 451.6n 0.650 501.5n 0.650 501.6n 1.150 551.5n 1.150 551.6n 0.650)
vin_n inn_source 0 pwl(0 0.9 101.5n 0.900 101.6n 0.650 151.5n 0.650 151.6n 1.150
+ 201.5n 1.150 201.6n 0.650 251.5n 0.650 251.6n 1.150 301.5n 1.150 301.6n 0.650 351.5n 0.650 351.6n 1.150
+ 401.5n 1.150 401.6n 0.650 451.5n 0.650 451.6n 1.150 501.5n 1.150 501.6n 0.650 551.5n 0.650 551.6n 1.150)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* nets of the four bootstrapped switches
save v(vdd) v(vss) v(inp) v(inn) v(outp) v(outn)
save v(xdut.xbody.xcore.ap) v(xdut.xbody.xcore.an) v(xdut.xbody.ph1) v(xdut.xbody.ph1b) v(xdut.xbody.ph2) v(xdut.xbody.ph2b)
save v(xdut.xbody.ph1e) v(xdut.xbody.ph1eb)
save v(xdut.xbody.xcore.xinput_p_gate) v(xdut.xbody.xcore.xinput_p_top) v(xdut.xbody.xcore.xinput_p_bottom) v(xdut.xbody.xcore.xinput_p_lift) v(xdut.xbody.xcore.xinput_p_guard) v(xdut.xbody.xcore.xinput_p_release)
save v(xdut.xbody.xcore.xinput_n_gate) v(xdut.xbody.xcore.xinput_n_top) v(xdut.xbody.xcore.xinput_n_bottom) v(xdut.xbody.xcore.xinput_n_lift) v(xdut.xbody.xcore.xinput_n_guard) v(xdut.xbody.xcore.xinput_n_release)
save v(xdut.xbody.xcore.xflip_p_gate) v(xdut.xbody.xcore.xflip_p_top) v(xdut.xbody.xcore.xflip_p_bottom) v(xdut.xbody.xcore.xflip_p_lift) v(xdut.xbody.xcore.xflip_p_guard) v(xdut.xbody.xcore.xflip_p_release)
save v(xdut.xbody.xcore.xflip_n_gate) v(xdut.xbody.xcore.xflip_n_top) v(xdut.xbody.xcore.xflip_n_bottom) v(xdut.xbody.xcore.xflip_n_lift) v(xdut.xbody.xcore.xflip_n_guard) v(xdut.xbody.xcore.xflip_n_release)
tran 0.02n 602n

* terminals of each switch by its own net names
let input_p_gate = v(xdut.xbody.xcore.xinput_p_gate)
let input_p_top = v(xdut.xbody.xcore.xinput_p_top)
let input_p_bottom = v(xdut.xbody.xcore.xinput_p_bottom)
let input_p_lift = v(xdut.xbody.xcore.xinput_p_lift)
let input_p_guard = v(xdut.xbody.xcore.xinput_p_guard)
let input_p_release = v(xdut.xbody.xcore.xinput_p_release)
let input_p_in = v(inp)
let input_p_out = v(xdut.xbody.xcore.ap)
let input_p_on = v(xdut.xbody.ph1)
let input_p_onb = v(xdut.xbody.ph1b)
let input_p_vdd = v(vdd)
let input_p_vss = v(vss)
let input_n_gate = v(xdut.xbody.xcore.xinput_n_gate)
let input_n_top = v(xdut.xbody.xcore.xinput_n_top)
let input_n_bottom = v(xdut.xbody.xcore.xinput_n_bottom)
let input_n_lift = v(xdut.xbody.xcore.xinput_n_lift)
let input_n_guard = v(xdut.xbody.xcore.xinput_n_guard)
let input_n_release = v(xdut.xbody.xcore.xinput_n_release)
let input_n_in = v(inn)
let input_n_out = v(xdut.xbody.xcore.an)
let input_n_on = v(xdut.xbody.ph1)
let input_n_onb = v(xdut.xbody.ph1b)
let input_n_vdd = v(vdd)
let input_n_vss = v(vss)
let flip_p_gate = v(xdut.xbody.xcore.xflip_p_gate)
let flip_p_top = v(xdut.xbody.xcore.xflip_p_top)
let flip_p_bottom = v(xdut.xbody.xcore.xflip_p_bottom)
let flip_p_lift = v(xdut.xbody.xcore.xflip_p_lift)
let flip_p_guard = v(xdut.xbody.xcore.xflip_p_guard)
let flip_p_release = v(xdut.xbody.xcore.xflip_p_release)
let flip_p_in = v(outp)
let flip_p_out = v(xdut.xbody.xcore.ap)
let flip_p_on = v(xdut.xbody.ph2)
let flip_p_onb = v(xdut.xbody.ph2b)
let flip_p_vdd = v(vdd)
let flip_p_vss = v(vss)
let flip_n_gate = v(xdut.xbody.xcore.xflip_n_gate)
let flip_n_top = v(xdut.xbody.xcore.xflip_n_top)
let flip_n_bottom = v(xdut.xbody.xcore.xflip_n_bottom)
let flip_n_lift = v(xdut.xbody.xcore.xflip_n_lift)
let flip_n_guard = v(xdut.xbody.xcore.xflip_n_guard)
let flip_n_release = v(xdut.xbody.xcore.xflip_n_release)
let flip_n_in = v(outn)
let flip_n_out = v(xdut.xbody.xcore.an)
let flip_n_on = v(xdut.xbody.ph2)
let flip_n_onb = v(xdut.xbody.ph2b)
let flip_n_vdd = v(vdd)
let flip_n_vss = v(vss)

* bottom-plate phases, read with the other phase lines for their swing
let phase_ph1e = v(xdut.xbody.ph1e)
let phase_ph1eb = v(xdut.xbody.ph1eb)

* record for the stress reader, every time point kept
wrdata stress.txt input_p_gate input_p_top input_p_bottom input_p_lift input_p_guard input_p_release input_p_in input_p_out input_p_on input_p_onb input_p_vdd input_p_vss
+ input_n_gate input_n_top input_n_bottom input_n_lift input_n_guard input_n_release input_n_in input_n_out input_n_on input_n_onb input_n_vdd input_n_vss
+ flip_p_gate flip_p_top flip_p_bottom flip_p_lift flip_p_guard flip_p_release flip_p_in flip_p_out flip_p_on flip_p_onb flip_p_vdd flip_p_vss
+ flip_n_gate flip_n_top flip_n_bottom flip_n_lift flip_n_guard flip_n_release flip_n_in flip_n_out flip_n_on flip_n_onb flip_n_vdd flip_n_vss
+ phase_ph1e phase_ph1eb
.endc
.end
