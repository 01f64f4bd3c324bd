hastyhold SFDR at 9.0625 MHz, 64 coherent samples

.include $ROOT/cells/hh_core.spice
.include $ROOT/cells/hastyhold.spice
.include $ROOT/benches/fixture.spice

xdut vdd vss inp inn outp outn clk iref pd hastyhold

* start from the settled common modes
.include $ROOT/benches/initial.spice

vclock clock_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 24.9n 50n)
vpd pd_source 0 0

* 0.9 Vpp differential tone, 29 cycles in 64 samples
vin_p inp_source 0 sin(0.9 0.225 9.0625e6)
vin_n inn_source 0 sin(0.9 -0.225 9.0625e6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(inp_source) v(inn_source)
* Tighten the truncation-error control and cap the step at 0.1 ns. With ngspice's
* default trtol the step placement at the PH1E edge varies from cycle to cycle, and
* that alone leaves a floor of -97 dBc at ss_cold; with trtol=1 the floor is -110 dBc.
option trtol=1
tran 0.05n 3352n 0 0.1n

* record for the spectrum
linearize v(clk) v(outp) v(outn) v(inp_source) v(inn_source)
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp_source)
let inn = v(inn_source)
wrdata sfdr.txt clk outp outn inp inn
.endc
.end
