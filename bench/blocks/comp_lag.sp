ilro_comp input lag, from the decision shift of a small charge step at and after each crossing
* vc ramps at 10 mV/ns up past vhi and back down past vlo, as on the comp_delay bench. A step of
* 5 mV in the ramp's own direction, at the crossing and 2 ns after it, moves each decision by
* the part of the step that the comparator's input has taken in by then
.param tstart = 400n islope = 10u
.param trise = {tstart + (2*vdd/3 + 0.15)*1p/islope}
.param charge = 0 t_hi = 1 t_lo = 1
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
iref vdd iref 10u
rref vdd iref 20meg
xbias vdd 0 iref en nb nc pb pc ilro_bias
xladder vdd 0 en vhi vlo ilro_ladder

cvc vc 0 1p
rvc vc 0 1g
ivc 0 vc pwl(0 0 {tstart} 0 {tstart+0.01n} {islope} {trise} {islope} {trise+0.01n} {-islope} {tstart+400n} {-islope})
* 0.2 ns pulses, into vc at vhi and out of vc at vlo, each taken back 20 ns later, after its
* decision, so that the step at vhi does not move the crossing of vlo
.param width = 0.2n
.func inside(t0) {time > t0 && time < t0 + width ? charge/width : 0}
bstep 0 vc i = inside(t_hi) - inside(t_hi + 20n) - inside(t_lo) + inside(t_lo + 20n)

xhi vdd 0 en vc vhi outh nb pb ilro_comp
xlo vdd 0 en vlo vc outl nb pb ilro_comp
xlatch vdd 0 en outl outh q up dn clk ilro_latch

cup up 0 20f
cdn dn 0 20f
cclk clk 0 50f
xbuf clk 0 0 vdd vdd clkout sky130_fd_sc_hd__buf_1
cout clkout 0 5f

.ic v(vc)=0

.control
save v(vdd) v(vc) v(vhi) v(vlo) v(outh) v(outl)

* no step: crossings and decisions
tran 10p 760n 0 20p
let half = v(vdd)[0]/2
set half = $&half
meas tran cross_hi when v(vc)=v(vhi) rise=1 td=405n > /dev/null
meas tran out_hi when v(outh)=$half rise=1 td=405n > /dev/null
meas tran cross_lo when v(vc)=v(vlo) fall=1 td=405n > /dev/null
meas tran out_lo when v(outl)=$half rise=1 td=cross_lo > /dev/null
set base_hi = $&out_hi
set base_lo = $&out_lo
set at_hi = $&cross_hi
set at_lo = $&cross_lo
let later_hi = cross_hi + 2n
let later_lo = cross_lo + 2n
set later_hi = $&later_hi
set later_lo = $&later_lo

* step at the crossings
alterparam charge = 5.25e-15
alterparam t_hi = $at_hi
alterparam t_lo = $at_lo
reset
tran 10p 760n 0 20p
meas tran out_hi when v(outh)=$half rise=1 td=405n > /dev/null
meas tran out_lo when v(outl)=$half rise=1 td=$at_lo > /dev/null
let shift = ($base_hi - out_hi)*1e9
echo "shift_hi_0_ns = $&shift"
let shift = ($base_lo - out_lo)*1e9
echo "shift_lo_0_ns = $&shift"

* step 2 ns after the crossings
alterparam t_hi = $later_hi
alterparam t_lo = $later_lo
reset
tran 10p 760n 0 20p
meas tran out_hi when v(outh)=$half rise=1 td=405n > /dev/null
meas tran out_lo when v(outl)=$half rise=1 td=$at_lo > /dev/null
let shift = ($base_hi - out_hi)*1e9
echo "shift_hi_2_ns = $&shift"
let shift = ($base_lo - out_lo)*1e9
echo "shift_lo_2_ns = $&shift"
.endc
.end
