ilro_comp delay on a 10 mV/ns ramp of vc, with the latch as load
* wait 380 ns for the ladder taps to settle (tau about 40 ns)
* overshoot by 150 mV, because the comparator inputs slow the ramp
.param tstart = 400n islope = 10u
.param trise = {tstart + (2*vdd/3 + 0.15)*1p/islope}
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
iref vdd iref 10u
rref vdd iref 20meg
xbias vdd 0 iref en nb nc pb pc ilro_bias
xladder vdd 0 en vhi vlo ilro_ladder

* vc ramp, up past vhi and down past vlo
cvc vc 0 1p
rvc vc 0 1g
ivc 0 vc pwl(0 0 {tstart} 0 {tstart+0.01n} {islope} {trise} {islope} {trise+0.01n} {-islope} {tstart+400n} {-islope})

xhi vdd 0 en vc vhi outh nb pb ilro_comp
xlo vdd 0 en vlo vc outl nb pb ilro_comp
xlatch vdd 0 en outl outh q up dn clk ilro_latch

* pump switch gates and the clock's next stage
cup up 0 20f
cdn dn 0 20f
cclk clk 0 50f
xbuf clk 0 0 vdd vdd clkout sky130_fd_sc_hd__buf_1
cout clkout 0 5f

.ic v(vc)=0

.control
save v(vdd) v(vc) v(vhi) v(vlo) v(outh) v(outl) v(up) v(dn)
tran 10p 760n 0 20p
let half = v(vdd)[0]/2
set half = $&half

* outputs with en low
meas tran off_hi find v(outh) at=15n > /dev/null
meas tran off_lo find v(outl) at=15n > /dev/null
let off = max(off_hi, off_lo)*1000
echo "off_out_mv = $&off"

* vc rising through vlo and vhi
meas tran cross_lo_up when v(vc)=v(vlo) rise=1 td=405n > /dev/null
meas tran out_lo_fall when v(outl)=$half fall=1 td=405n > /dev/null
meas tran cross_hi_up when v(vc)=v(vhi) rise=1 td=405n > /dev/null
meas tran out_hi_rise when v(outh)=$half rise=1 td=405n > /dev/null
meas tran up_fall when v(up)=$half fall=1 td=405n > /dev/null
meas tran dn_rise when v(dn)=$half rise=1 td=405n > /dev/null

* vc falling through vhi and vlo
meas tran cross_hi_down when v(vc)=v(vhi) fall=1 td=405n > /dev/null
meas tran out_hi_fall when v(outh)=$half fall=1 td=405n > /dev/null
meas tran cross_lo_down when v(vc)=v(vlo) fall=1 td=405n > /dev/null
meas tran out_lo_rise when v(outl)=$half rise=1 td=cross_lo_down > /dev/null
meas tran up_rise when v(up)=$half rise=1 td=cross_lo_down > /dev/null
meas tran dn_fall when v(dn)=$half fall=1 td=cross_lo_down > /dev/null

let delay = (out_hi_rise - cross_hi_up)*1e9
echo "comp_hi_rise_ns = $&delay"
let delay = (out_hi_fall - cross_hi_down)*1e9
echo "comp_hi_fall_ns = $&delay"
let delay = (out_lo_rise - cross_lo_down)*1e9
echo "comp_lo_rise_ns = $&delay"
let delay = (out_lo_fall - cross_lo_up)*1e9
echo "comp_lo_fall_ns = $&delay"

* reset at vhi and set at vlo, from the tap crossing to the pump gates
let delay = (up_fall - cross_hi_up)*1e9
echo "reset_up_ns = $&delay"
let delay = (dn_rise - cross_hi_up)*1e9
echo "reset_dn_ns = $&delay"
let delay = (up_rise - cross_lo_down)*1e9
echo "set_up_ns = $&delay"
let delay = (dn_fall - cross_lo_down)*1e9
echo "set_dn_ns = $&delay"

* latch alone, from the comparator output
let delay = (max(up_fall, dn_rise) - out_hi_rise)*1e9
echo "latch_reset_ns = $&delay"
let delay = (max(up_rise, dn_fall) - out_lo_rise)*1e9
echo "latch_set_ns = $&delay"
.endc
.end
