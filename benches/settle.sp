hastyhold hold settling for full-scale steps

.include $ROOT/cells/hh_core.spice
.include $ROOT/cells/hastyhold.spice
.include $ROOT/benches/fixture.spice

xdut vdd vss inp inn outp outn clk iref pd hastyhold

* start VCMFB near its settled value (VCMB, about VDD - 1.2 V)
* The output common mode still needs about ten cycles at ss_cold, as the start-up bench shows,
* so the readers skip the first 12 holds.
.ic v(xdut.xbody.vcmfb)={vdd-1.2}

* clock with two holds four times as long, after a positive and after a negative sample
vclock clock_source 0 pwl(0 0 1n 0 1.1n {vdd} 26n {vdd} 26.1n 0 51n 0 51.1n {vdd} 76n {vdd} 76.1n 0 101n 0
+ 101.1n {vdd} 126n {vdd} 126.1n 0 151n 0 151.1n {vdd} 176n {vdd} 176.1n 0 201n 0 201.1n {vdd} 226n {vdd}
+ 226.1n 0 251n 0 251.1n {vdd} 276n {vdd} 276.1n 0 301n 0 301.1n {vdd} 326n {vdd} 326.1n 0 351n 0 351.1n {vdd}
+ 376n {vdd} 376.1n 0 401n 0 401.1n {vdd} 426n {vdd} 426.1n 0 451n 0 451.1n {vdd} 476n {vdd} 476.1n 0 501n 0
+ 501.1n {vdd} 526n {vdd} 526.1n 0 551n 0 551.1n {vdd} 576n {vdd} 576.1n 0 601n 0 601.1n {vdd} 626n {vdd}
+ 626.1n 0 651n 0 651.1n {vdd} 676n {vdd} 676.1n 0 701n 0 701.1n {vdd} 726n {vdd} 726.1n 0 751n 0 751.1n {vdd}
+ 776n {vdd} 776.1n 0 801n 0 801.1n {vdd} 826n {vdd} 826.1n 0 926n 0 926.1n {vdd} 951n {vdd} 951.1n 0 976n 0
+ 976.1n {vdd} 1001n {vdd} 1001.1n 0 1026n 0 1026.1n {vdd} 1051n {vdd} 1051.1n 0 1151n 0 1151.1n {vdd}
+ 1176n {vdd} 1176.1n 0)
vpd pd_source 0 0

* +/-0.5 V differential samples, alternating every cycle, each changing 5 ns after a CLK rise
vin_p inp_source 0 pwl(0 1.15 556n 1.15 556.1n 0.65 606n 0.65 606.1n 1.15 656n 1.15 656.1n 0.65 706n 0.65
+ 706.1n 1.15 756n 1.15 756.1n 0.65 806n 0.65 806.1n 1.15 931n 1.15 931.1n 0.65 981n 0.65 981.1n 1.15
+ 1031n 1.15 1031.1n 0.65 1156n 0.65 1156.1n 1.15)
vin_n inn_source 0 pwl(0 0.65 556n 0.65 556.1n 1.15 606n 1.15 606.1n 0.65 656n 0.65 656.1n 1.15 706n 1.15
+ 706.1n 0.65 756n 0.65 756.1n 1.15 806n 1.15 806.1n 0.65 931n 0.65 931.1n 1.15 981n 1.15 981.1n 0.65
+ 1031n 0.65 1031.1n 1.15 1156n 1.15 1156.1n 0.65)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(inp_source) v(inn_source)
tran 0.02n 1161.05n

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
