hastyhold supply current after power-down from a running state

.include $ROOT/cells/hh_core.spice
.include $ROOT/cells/hastyhold.spice
.include $ROOT/benches/fixture.spice

xdut vdd vss inp inn outp outn clk iref pd hastyhold

* start from the settled common modes
.include $ROOT/benches/initial.spice

* clock keeps running; PD rises after three cycles, in a hold phase
vclock clock_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 24.9n 50n)
vpd pd_source 0 pwl(0 0 160n 0 160.1n {vdd})
vin_p inp_source 0 sin(0.9 0.225 9.0625e6)
vin_n inn_source 0 sin(0.9 -0.225 9.0625e6)

.control
set num_threads=1
save i(vdd) i(vreference) v(vdd) v(outp) v(outn)
tran 0.1n 600n 0 0.25n

* running current, then the current after power-down settles
* The reference source is counted too: in power-down the IREF pin is parked at VDD, and the
* bench's ideal 20 uA then flows back into VDD, which alone would read as a current.
let supply = i(vdd) + i(vreference)
meas tran running_current avg supply from=51.05n to=151.05n
meas tran down_current avg supply from=500n to=600n
let running_ma = -running_current * 1e3
let pd_ua = abs(down_current) * 1e6
echo "run_ma = $&running_ma"
echo "pd_ua = $&pd_ua"
.endc
.end
