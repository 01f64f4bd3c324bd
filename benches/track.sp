hastyhold tracking bandwidth, held amplitude at two input frequencies

.include $ROOT/cells/hh_core.spice
.include $ROOT/cells/hastyhold.spice
.include $ROOT/benches/fixture.spice

xdut vdd vss inp inn outp outn clk iref pd hastyhold

* start from the settled common modes
.include $ROOT/benches/initial.spice

vclock clock_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 24.9n 50n)
vpd pd_source 0 0

* 0.9 Vpp differential tone, 3 or 399 cycles in 32 samples
.param frequency=1.875e6
vin_p inp_source 0 sin(0.9 0.225 {frequency})
vin_n inn_source 0 sin(0.9 -0.225 {frequency})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(inp_source) v(inn_source)

* run the low tone, then the high one
tran 0.05n 1752n 0 0.25n
linearize v(clk) v(outp) v(outn) v(inp_source) v(inn_source)
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp_source)
let inn = v(inn_source)
wrdata track_low.txt clk outp outn inp inn

alterparam frequency=249.375e6
reset
tran 0.05n 1752n 0 0.25n
linearize v(clk) v(outp) v(outn) v(inp_source) v(inn_source)
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp_source)
let inn = v(inn_source)
wrdata track_high.txt clk outp outn inp inn
.endc
.end
