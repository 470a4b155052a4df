ilro whole-loop delay from each threshold crossing to the pump reversing
.include ip/ilro.spice

vdd vdd 0 pwl(0 0 100n {vdd})
vbench vddb 0 pwl(0 0 100n {vdd})
iref vddb iref pwl(0 0 100n 10u)
rref vddb iref 20meg
ren vdd en 10k
rinj0 inj0 0 1k
rinj1 inj1 0 1k
rinj2 inj2 0 1k
vclock refa 0 0
xrefbuf refa 0 0 vddb vddb ref sky130_fd_sc_hd__buf_1
xdut vdd 0 iref en ref inj0 inj1 inj2 clk ilro
xclkbuf clk 0 0 vddb vddb clkload sky130_fd_sc_hd__buf_1
cclk clk 0 50f

.options reltol=1e-4

.control
save v(xdut.vc) v(xdut.vhi) v(xdut.vlo) v(vdd)
tran 0.05n 1.5u 0 0.2n

* the pump reverses where vc turns, so the delay runs from the tap crossing to vc's extremum
let slope = deriv(v(xdut.vc))
meas tran cross_hi when v(xdut.vc)=v(xdut.vhi) rise=5 > /dev/null
meas tran turn_hi when slope=0 fall=1 td=$&cross_hi > /dev/null
meas tran peak_hi max v(xdut.vc) from=$&cross_hi to=$&turn_hi > /dev/null
meas tran tap_hi find v(xdut.vhi) at=$&cross_hi > /dev/null
meas tran cross_lo when v(xdut.vlo)=v(xdut.vc) rise=5 > /dev/null
meas tran turn_lo when slope=0 rise=1 td=$&cross_lo > /dev/null
meas tran valley_lo min v(xdut.vc) from=$&cross_lo to=$&turn_lo > /dev/null
meas tran tap_lo find v(xdut.vlo) at=$&cross_lo > /dev/null
let delay_hi = (turn_hi - cross_hi)*1e9
let delay_lo = (turn_lo - cross_lo)*1e9
let overshoot_hi = (peak_hi - tap_hi)*1e3
let overshoot_lo = (tap_lo - valley_lo)*1e3
echo "loop_delay_hi_ns = $&delay_hi"
echo "loop_delay_lo_ns = $&delay_lo"
echo "overshoot_hi_mv = $&overshoot_hi"
echo "overshoot_lo_mv = $&overshoot_lo"

* period, and the slopes of vc through the middle of each ramp
meas tran next_hi when v(xdut.vc)=v(xdut.vhi) rise=6 > /dev/null
let lower = 0.45*v(vdd)[length(v(vdd)) - 1]
let upper = 0.55*v(vdd)[length(v(vdd)) - 1]
meas tran up_start when v(xdut.vc)=$&lower rise=5 > /dev/null
meas tran up_stop when v(xdut.vc)=$&upper rise=5 > /dev/null
meas tran down_start when v(xdut.vc)=$&upper fall=5 > /dev/null
meas tran down_stop when v(xdut.vc)=$&lower fall=5 > /dev/null
let period = (next_hi - cross_hi)*1e9
let slope_up = (upper - lower)/(up_stop - up_start)*1e-6
let slope_down = (upper - lower)/(down_stop - down_start)*1e-6
echo "period_ns = $&period"
echo "slope_up_v_per_us = $&slope_up"
echo "slope_down_v_per_us = $&slope_down"
.endc
.end
