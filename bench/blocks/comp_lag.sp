ilro_comp input lag, from the decision shift of a small charge step at and after each crossing
* vc ramps at 10 mV/ns up past vhi and back down past vlo, as on the comp_delay bench. A step of
* 5 mV in the ramp's own direction, at the crossing and 2 ns after it, moves each decision by
* the part of the step that the comparator's input has taken in by then
.param tstart = 400n islope = 10u tmax = 50p
.param trise = {tstart + (2*vdd/3 + 0.15)*1p/islope}
* nominal crossings, which time the steps and the decisions
.param near_hi = {tstart + 2*vdd/3*1p/islope} near_lo = {trise + (0.15 + vdd/3)*1p/islope}
.param charge = 0 offset_hi = 0 offset_lo = 0
.param t_hi = {near_hi + offset_hi} t_lo = {near_lo + offset_lo}
.csparam near_hi = {near_hi}
.csparam near_lo = {near_lo}
.csparam tend = {near_lo + 25n}
.csparam tmax = {tmax}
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
* decision, so that the step at vhi does not move the crossing of vlo. Each pulse has 1 ps edges
* on breakpoints, because a sharp edge between time steps gains or loses charge with the step
.param width = 0.2n amplitude = {charge/width}
istep 0 vc pwl(0 0 {t_hi-0.5p} 0 {t_hi+0.5p} {amplitude} {t_hi+width-0.5p} {amplitude} {t_hi+width+0.5p} 0
+ {t_hi+20n-0.5p} 0 {t_hi+20n+0.5p} {-amplitude} {t_hi+20n+width-0.5p} {-amplitude} {t_hi+20n+width+0.5p} 0
+ {t_lo-0.5p} 0 {t_lo+0.5p} {-amplitude} {t_lo+width-0.5p} {-amplitude} {t_lo+width+0.5p} 0
+ {t_lo+20n-0.5p} 0 {t_lo+20n+0.5p} {amplitude} {t_lo+20n+width-0.5p} {amplitude} {t_lo+20n+width+0.5p} 0)

xhi vdd 0 en vc vhi outh nb pb ilro_comp
xlo vdd 0 en vlo vc outl nb pb ilro_comp
xlatch vdd 0 en outl outh q up dn clk ilro_latch

cup up 0 20f
cdn dn 0 20f
cclk clk 0 50f
xbuf clk 0 0 vdd vdd clkout sky130_fd_sc_hd__buf_1
cout clkout 0 5f

.ic v(vc)=0

* a tight tolerance sets the time steps around each decision, so that the maximum step can stay
* coarse through the bias start-up; halving it moves each lag by less than 0.05%
.options reltol=1e-5

.control
save v(vdd) v(vc) v(vhi) v(vlo) v(outh) v(outl)

* no step: crossings and decisions. meas rounds to seven digits, 0.1 ps at 500 ns, so every time
* is read as an offset from a nominal crossing
tran 10p $&tend 0 $&tmax
let half = v(vdd)[0]/2
set half = $&half
let after = near_hi - 30n
set after_hi = $&after
let after = near_lo - 30n
set after_lo = $&after
let from_hi = time - near_hi
let from_lo = time - near_lo
meas tran cross_hi find from_hi when v(vc)=v(vhi) rise=1 td=$after_hi > /dev/null
meas tran cross_lo find from_lo when v(vc)=v(vlo) fall=1 td=$after_lo > /dev/null
meas tran out_hi find from_hi when v(outh)=$half rise=1 td=$after_hi > /dev/null
meas tran out_lo find from_lo when v(outl)=$half rise=1 td=$after_lo > /dev/null
set base_hi = $&out_hi
set base_lo = $&out_lo
set at_hi = $&cross_hi
set at_lo = $&cross_lo
let later = cross_hi + 2n
set later_hi = $&later
let later = cross_lo + 2n
set later_lo = $&later

* step at the crossings
alterparam charge = 5.25e-15
alterparam offset_hi = $at_hi
alterparam offset_lo = $at_lo
reset
tran 10p $&tend 0 $&tmax
let from_hi = time - near_hi
let from_lo = time - near_lo
meas tran out_hi find from_hi when v(outh)=$half rise=1 td=$after_hi > /dev/null
meas tran out_lo find from_lo when v(outl)=$half rise=1 td=$after_lo > /dev/null
let shift = ($base_hi - out_hi)*1e9
echo "shift_hi_0_ns = $&shift"
let shift = ($base_lo - out_lo)*1e9
echo "shift_lo_0_ns = $&shift"

* step 2 ns after the crossings
alterparam offset_hi = $later_hi
alterparam offset_lo = $later_lo
reset
tran 10p $&tend 0 $&tmax
let from_hi = time - near_hi
let from_lo = time - near_lo
meas tran out_hi find from_hi when v(outh)=$half rise=1 td=$after_hi > /dev/null
meas tran out_lo find from_lo when v(outl)=$half rise=1 td=$after_lo > /dev/null
let shift = ($base_hi - out_hi)*1e9
echo "shift_hi_2_ns = $&shift"
let shift = ($base_lo - out_lo)*1e9
echo "shift_lo_2_ns = $&shift"
.endc
.end
