ilro_latch at 8 MHz, supply current and delays
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
ven en 0 pwl(0 0 10n 0 10.1n {vdd})

* set and reset pulses of 10 ns, half a period apart
vs s 0 pulse(0 {vdd} 20n 100p 100p 10n 125n)
vr r 0 pulse(0 {vdd} 82.5n 100p 100p 10n 125n)
xlatch vddl 0 en s r q up dn clk ilro_latch

* pump switch gates and the clock's next stage
cup up 0 20f
cdn dn 0 20f
cclk clk 0 50f
xbuf clk 0 0 vdd vdd clkout sky130_fd_sc_hd__buf_1
cout clkout 0 5f

.control
save v(vdd) v(s) v(r) v(up) v(dn) v(clk) i(vddl)
tran 10p 520n 0 20p
let half = v(vdd)[0]/2
set half = $&half
meas tran iavg avg i(vddl) from=145n to=520n > /dev/null
let current = -iavg*1e6
echo "latch_ua = $&current"

meas tran s_edge when v(s)=$half rise=3 > /dev/null
meas tran up_rise when v(up)=$half rise=1 td=s_edge > /dev/null
meas tran dn_fall when v(dn)=$half fall=1 td=s_edge > /dev/null
meas tran r_edge when v(r)=$half rise=3 > /dev/null
meas tran up_fall when v(up)=$half fall=1 td=r_edge > /dev/null
meas tran dn_rise when v(dn)=$half rise=1 td=r_edge > /dev/null
let delay = (up_rise - s_edge)*1e9
echo "set_up_ns = $&delay"
let delay = (dn_fall - s_edge)*1e9
echo "set_dn_ns = $&delay"
let delay = (up_fall - r_edge)*1e9
echo "reset_up_ns = $&delay"
let delay = (dn_rise - r_edge)*1e9
echo "reset_dn_ns = $&delay"

* clock edges, 10% to 90%
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9
set low = $&low
set high = $&high
meas tran clk_r10 when v(clk)=$low rise=3 > /dev/null
meas tran clk_r90 when v(clk)=$high rise=3 > /dev/null
meas tran clk_f90 when v(clk)=$high fall=3 > /dev/null
meas tran clk_f10 when v(clk)=$low fall=3 > /dev/null
let edge = (clk_r90 - clk_r10)*1e12
echo "clk_rise_ps = $&edge"
let edge = (clk_f10 - clk_f90)*1e12
echo "clk_fall_ps = $&edge"
.endc
.end
