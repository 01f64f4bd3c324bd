hastyhold function and power at eight DC levels

.include $ROOT/cells/hh_core.spice
.include $ROOT/cells/hastyhold.spice
.include $ROOT/benches/fixture.spice

xdut vdd vss inp inn outp outn clk iref pd hastyhold

* start from the settled common modes
.include $ROOT/benches/initial.spice

* clock, track first; rises at 1.05 ns + k 50 ns
vclock clock_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 24.9n 50n)
vpd pd_source 0 0

* a zero level for two cycles, then eight levels over +/-0.49 V differential, two cycles each
* Each level changes 5 ns after a CLK rise, in track, so that its edge does not feed through
* the open input switches while the next stage samples the held output.
.param d1=0.07 d2=-0.49 d3=0.49 d4=-0.21 d5=0.35 d6=-0.07 d7=0.21 d8=-0.35
vin_p inp_source 0 pwl(0 0.9 106n 0.9 106.1n {0.9+d1/2} 206n {0.9+d1/2} 206.1n {0.9+d2/2} 306n {0.9+d2/2}
+ 306.1n {0.9+d3/2} 406n {0.9+d3/2} 406.1n {0.9+d4/2} 506n {0.9+d4/2} 506.1n {0.9+d5/2}
+ 606n {0.9+d5/2} 606.1n {0.9+d6/2} 706n {0.9+d6/2} 706.1n {0.9+d7/2} 806n {0.9+d7/2}
+ 806.1n {0.9+d8/2})
vin_n inn_source 0 pwl(0 0.9 106n 0.9 106.1n {0.9-d1/2} 206n {0.9-d1/2} 206.1n {0.9-d2/2} 306n {0.9-d2/2}
+ 306.1n {0.9-d3/2} 406n {0.9-d3/2} 406.1n {0.9-d4/2} 506n {0.9-d4/2} 506.1n {0.9-d5/2}
+ 606n {0.9-d5/2} 606.1n {0.9-d6/2} 706n {0.9-d6/2} 706.1n {0.9-d7/2} 806n {0.9-d7/2}
+ 806.1n {0.9-d8/2})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(inp_source) v(inn_source) i(vdd) i(vreference) v(vdd) v(xdut.xbody.xp) v(xdut.xbody.xn)
+ v(xdut.xbody.ph1) v(xdut.xbody.ph1e) v(xdut.xbody.ph2) v(xdut.xbody.vcmx)
tran 0.05n 902n 0 0.25n

* power over the last eight cycles, reference current included
let supply = i(vdd) + i(vreference)
meas tran supply_current avg supply from=501.05n to=901.05n
meas tran supply_voltage avg v(vdd) from=501.05n to=901.05n
let power_mw = -supply_current * supply_voltage * 1e3
echo "pwr_mw = $&power_mw"

* hold-phase common mode at the summing nodes
meas tran xp_hold avg v(xdut.xbody.xp) from=880n to=900n
meas tran xn_hold avg v(xdut.xbody.xn) from=880n to=900n
let xcm = (xp_hold + xn_hold) / 2
echo "xcm_hold_v = $&xcm"

* Read the track-phase level of the summing nodes over the last 5 ns before PH1E
* falls, where the bottom-plate switches conduct (core_ron sweeps around it).
meas tran vcmx_track avg v(xdut.xbody.vcmx) from=870n to=875n
meas tran xp_track avg v(xdut.xbody.xp) from=870n to=875n
meas tran xn_track avg v(xdut.xbody.xn) from=870n to=875n
let xcm_track = (xp_track + xn_track) / 2
echo "vcmx_track_v = $&vcmx_track"
echo "xcm_track_v = $&xcm_track"

* record for the held-sample reader
linearize v(clk) v(outp) v(outn) v(inp_source) v(inn_source) v(xdut.xbody.ph1) v(xdut.xbody.ph1e) v(xdut.xbody.ph2)
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp_source)
let inn = v(inn_source)
let ph1 = v(xdut.xbody.ph1)
let ph1e = v(xdut.xbody.ph1e)
let ph2 = v(xdut.xbody.ph2)
wrdata func.txt clk outp outn inp inn ph1 ph1e ph2
.endc
.end
