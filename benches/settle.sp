hastyhold hold settling for full-scale steps

.include $ROOT/cells/hh_core.spice
.include $ROOT/cells/hastyhold.spice
.include $ROOT/benches/fixture.spice

xdut vdd vss inp inn outp outn clk iref pd hastyhold

* start from the settled common modes
.include $ROOT/benches/initial.spice

* clock with two holds four times as long, after a positive and after a negative sample
vclock clock_source 0 pwl(0 0 1n 0 1.1n {vdd} 26n {vdd} 26.1n 0 51n 0 51.1n {vdd} 76n {vdd} 76.1n 0 101n 0 101.1n {vdd}
+ 126n {vdd} 126.1n 0 151n 0 151.1n {vdd} 176n {vdd} 176.1n 0 201n 0 201.1n {vdd} 226n {vdd} 226.1n 0
+ 251n 0 251.1n {vdd} 276n {vdd} 276.1n 0 301n 0 301.1n {vdd} 326n {vdd} 326.1n 0 426n 0 426.1n {vdd}
+ 451n {vdd} 451.1n 0 476n 0 476.1n {vdd} 501n {vdd} 501.1n 0 526n 0 526.1n {vdd} 551n {vdd} 551.1n 0
+ 651n 0 651.1n {vdd} 676n {vdd} 676.1n 0)
vpd pd_source 0 0

* +/-0.5 V differential samples, alternating every cycle, each changing 5 ns after a CLK rise
vin_p inp_source 0 pwl(0 1.15 56n 1.15 56.1n 0.65 106n 0.65 106.1n 1.15 156n 1.15
+ 156.1n 0.65 206n 0.65 206.1n 1.15 256n 1.15 256.1n 0.65
+ 306n 0.65 306.1n 1.15 431n 1.15 431.1n 0.65 481n 0.65
+ 481.1n 1.15 531n 1.15 531.1n 0.65 656n 0.65 656.1n 1.15)
vin_n inn_source 0 pwl(0 0.65 56n 0.65 56.1n 1.15 106n 1.15 106.1n 0.65
+ 156n 0.65 156.1n 1.15 206n 1.15 206.1n 0.65 256n 0.65
+ 256.1n 1.15 306n 1.15 306.1n 0.65 431n 0.65 431.1n 1.15
+ 481n 1.15 481.1n 0.65 531n 0.65 531.1n 1.15 656n 1.15
+ 656.1n 0.65)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(inp_source) v(inn_source)
* Cap the step at 0.05 ns and keep the 0.02 ns grid for the reader. The 0.02 ns cap
* read 0.0031 mV at ss_hot against 0.0030 mV here, in twice the time.
tran 0.02n 661.05n 0 0.05n

* record for the settling reader
linearize v(clk) v(outp) v(outn) v(inp_source) v(inn_source)
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp_source)
let inn = v(inn_source)
wrdata settle.txt clk outp outn inp inn
.endc
.end
