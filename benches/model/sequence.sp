hastyhold model block: output common mode over a sequence of held levels

* Run by the model bench, which puts the corner's header and cells ahead of this deck.
.include $ROOT/cells/hastyhold.spice
.include $ROOT/benches/fixture.spice

xdut vdd vss inp inn outp outn clk iref pd hastyhold

* start from the settled common modes
.include $ROOT/benches/initial.spice

vclock clock_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 24.9n 50n)
vpd pd_source 0 0

* two zero cycles, then 24 levels spread over the swing in a fixed order
* Each level changes 5 ns after a CLK rise, in track, as in the func bench.
vin_p inp_source 0 pwl(0 0.9 106n 0.9 106.1n 0.8 156n 0.8 156.1n 0.885 206n 0.885 206.1n 0.73 256n 0.73
+ 256.1n 0.91 306n 0.91 306.1n 0.86 356n 0.86 356.1n 0.705 406n 0.705 406.1n 0.72 456n 0.72
+ 456.1n 1.12 506n 1.12 506.1n 0.985 556n 0.985 556.1n 0.875 606n 0.875 606.1n 0.965
+ 656n 0.965 656.1n 0.795 706n 0.795 706.1n 0.81 756n 0.81 756.1n 0.71 806n 0.71 806.1n 0.7
+ 856n 0.7 856.1n 1.04 906n 1.04 906.1n 1.04 956n 1.04 956.1n 0.675 1006n 0.675 1006.1n 0.825
+ 1056n 0.825 1056.1n 0.715 1106n 0.715 1106.1n 0.885 1156n 0.885 1156.1n 0.955 1206n 0.955
+ 1206.1n 0.925 1256n 0.925 1256.1n 0.735)
vin_n inn_source 0 pwl(0 0.9 106n 0.9 106.1n 1 156n 1 156.1n 0.915 206n 0.915 206.1n 1.07 256n 1.07 256.1n 0.89
+ 306n 0.89 306.1n 0.94 356n 0.94 356.1n 1.095 406n 1.095 406.1n 1.08 456n 1.08 456.1n 0.68
+ 506n 0.68 506.1n 0.815 556n 0.815 556.1n 0.925 606n 0.925 606.1n 0.835 656n 0.835
+ 656.1n 1.005 706n 1.005 706.1n 0.99 756n 0.99 756.1n 1.09 806n 1.09 806.1n 1.1 856n 1.1
+ 856.1n 0.76 906n 0.76 906.1n 0.76 956n 0.76 956.1n 1.125 1006n 1.125 1006.1n 0.975
+ 1056n 0.975 1056.1n 1.085 1106n 1.085 1106.1n 0.915 1156n 0.915 1156.1n 0.845 1206n 0.845
+ 1206.1n 0.875 1256n 0.875 1256.1n 1.065)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(inp_source) v(inn_source) v(xdut.xbody.ph1e) v(xdut.xbody.ph2)
tran 0.05n 1302n 0 0.25n

* record for the held-sample reader
linearize v(clk) v(outp) v(outn) v(inp_source) v(inn_source) v(xdut.xbody.ph1e) v(xdut.xbody.ph2)
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp_source)
let inn = v(inn_source)
let ph1e = v(xdut.xbody.ph1e)
let ph2 = v(xdut.xbody.ph2)
wrdata sequence.txt clk outp outn inp inn ph1e ph2
.endc
.end
