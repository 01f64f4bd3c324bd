hastyhold start-up from a supply ramp

.include $ROOT/cells/hh_core.spice
.include $ROOT/cells/hastyhold.spice
.include $ROOT/benches/fixture.spice

* reference copy, powered from the start and initialised like the other benches
xdut vdd vss inp inn outp outn clk iref pd hastyhold
.include $ROOT/benches/initial.spice
vpd pd_source 0 0

* cold copy: supply ramped over 100 ns with PD high, PD falls at 150 ns, no initialised node
* Its own reference current source rides on its supply, so nothing is forced while it is low.
vcold_supply cold_vdd 0 pwl(0 0 100n {vdd})
icold_reference cold_vdd cold_iref 20u
vcold_pd cold_pd_source 0 pwl(0 0 100n {vdd} 150n {vdd} 150.1n 0)
rcold_pd cold_pd_source cold_pd 50
rcold_clock clock_source cold_clk 50
rcold_in_p inp_source cold_inp 50
rcold_in_n inn_source cold_inn 50
xcold cold_vdd vss cold_inp cold_inn cold_outp cold_outn cold_clk cold_iref cold_pd hastyhold
xcold_load_p cold_outp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcold_load_n cold_outn vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* clock, track first; rises at 1.05 ns + k 50 ns
vclock clock_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 24.9n 50n)

* +/-0.25 V differential, alternating every cycle, changing 5 ns after each CLK rise
vin_p inp_source 0 pulse(0.775 1.025 6n 0.1n 0.1n 49.9n 100n)
vin_n inn_source 0 pulse(1.025 0.775 6n 0.1n 0.1n 49.9n 100n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(inp_source) v(inn_source) v(cold_outp) v(cold_outn) v(cold_pd)
tran 0.05n 1402n 0 0.25n

* record for the start-up reader
linearize v(clk) v(outp) v(outn) v(inp_source) v(inn_source) v(cold_outp) v(cold_outn) v(cold_pd)
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp_source)
let inn = v(inn_source)
let cold_outp = v(cold_outp)
let cold_outn = v(cold_outn)
let cold_pd = v(cold_pd)
wrdata startup.txt clk outp outn inp inn cold_outp cold_outn cold_pd
.endc
.end
