hastyhold offset with zero input

.include $ROOT/cells/hh_core.spice
.include $ROOT/cells/hastyhold.spice
.include $ROOT/benches/fixture.spice

xdut vdd vss inp inn outp outn clk iref pd hastyhold

* start from the settled common modes
.include $ROOT/benches/initial.spice

* clock, track first; rises at 1.05 ns + k 50 ns
vclock clock_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 24.9n 50n)
vpd pd_source 0 0

* both inputs at the common mode
vin_p inp_source 0 0.9
vin_n inn_source 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(inp_source) v(inn_source)
tran 0.05n 452n 0 0.25n

* record for the held-sample reader
linearize v(clk) v(outp) v(outn) v(inp_source) v(inn_source)
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp_source)
let inn = v(inn_source)
wrdata offset.txt clk outp outn inp inn
.endc
.end
