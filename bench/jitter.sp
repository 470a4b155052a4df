ilro period jitter estimate from .noise at the comparator trip points
.include ip/ilro.spice
.options sparse

vdd vdd 0 {vdd}

* oscillator for the slope, the period and each comparator's delay
* en is low at the operating point, so .op and .noise see a quiet oscillator
iref vdd iref 10u
rref vdd iref 20meg
ven ens 0 pwl(0 0 20n 0 21n {vdd})
ren ens en 10k
rinj0 inj0 0 1k
rinj1 inj1 0 1k
rinj2 inj2 0 1k
vclock refa 0 0
xrefbuf refa 0 0 vdd vdd ref sky130_fd_sc_hd__buf_1
xosc vdd 0 iref en ref inj0 inj1 inj2 clk ilro
xclkbuf clk 0 0 vdd vdd clkload sky130_fd_sc_hd__buf_1
cclk clk 0 50f

* comparators at their trip points, on their own bias and ladder
iref2 vdd iref2 10u
rref2 vdd iref2 20meg
ven2 en2 0 {vdd}
xbias2 vdd 0 iref2 en2 nb2 nc2 pb2 pc2 ilro_bias
xladder2 vdd 0 en2 vhi2 vlo2 ilro_ladder
vinhi inhi 0 dc {2*vdd/3} ac 1
vinlo inlo 0 dc {vdd/3} ac 1
xcomphi vdd 0 en2 inhi vhi2 outhi nb2 pb2 ilro_comp
xcomplo vdd 0 en2 vlo2 inlo outlo nb2 pb2 ilro_comp
cwhi vhi2 0 5f
cwlo vlo2 0 5f

* pump current noise into a noiseless load, charging and discharging
iref3 vdd iref3 10u
rref3 vdd iref3 20meg
xbias3 vdd 0 iref3 en2 nb3 nc3 pb3 pc3 ilro_bias
vhigh high 0 {vdd}
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k
vlow low 0 0
vmid mid 0 {vdd/2}
xcpup vdd 0 high low en2 nb3 nc3 pb3 pc3 vcup ilro_cp
xcpdn vdd 0 low high en2 nb3 nc3 pb3 pc3 vcdn ilro_cp
rup vcup mid 1k noisy=0
rdn vcdn mid 1k noisy=0

* tight truncation error for the edge times; more newton iterations, because every dc
* point through ilro_bias otherwise falls back to gmin stepping
.options trtol=1 itl1=500 itl2=500

.control
set wr_singlescale
set wr_vecnames

* slope, period and comparator delays
save v(xosc.vc) v(xosc.vhi) v(xosc.vlo) v(xosc.set) v(xosc.reset) v(clk) v(vdd)
tran 0.05n 1.6u 0 0.5n
let half = v(vdd)[0]/2
set half = "$&half"
meas tran ramp_low when v(xosc.vc)=$&half*0.9 rise=4 > /dev/null
meas tran ramp_high when v(xosc.vc)=$&half*1.1 rise=4 > /dev/null
let slope = 0.2*half/(ramp_high - ramp_low)
meas tran first_edge when v(clk)=$half rise=4 > /dev/null
meas tran last_edge when v(clk)=$half rise=8 > /dev/null
let period = (last_edge - first_edge)/4
meas tran hi_cross when v(xosc.vc)=v(xosc.vhi) rise=4 > /dev/null
meas tran hi_out when v(xosc.reset)=$half rise=1 td=$&hi_cross > /dev/null
meas tran lo_cross when v(xosc.vlo)=v(xosc.vc) rise=4 > /dev/null
meas tran lo_out when v(xosc.set)=$half rise=1 td=$&lo_cross > /dev/null
let delay_hi = hi_out - hi_cross
let delay_lo = lo_out - lo_cross
echo "$&slope $&period $&delay_hi $&delay_lo" > jitter_transient.txt

* comp_hi trip point, coarse then fine
save all
op
let start = v(vhi2) - 0.02
let stop = v(vhi2) + 0.02
dc vinhi $&start $&stop 2m
meas dc coarse_hi when v(outhi)=$half > /dev/null
let start = coarse_hi - 1m
let stop = coarse_hi + 1m
dc vinhi $&start $&stop 40u
meas dc trip_hi when v(outhi)=$half > /dev/null
set trip_hi = "$&trip_hi"
alter vinhi dc = $trip_hi
op
set out_hi = "$&v(outhi)"
set tap_hi = "$&v(vhi2)"
noise v(outhi) vinhi dec 20 1k 5g

* comp_lo trip point, vc falling through the tap
op
let start = v(vlo2) - 0.02
let stop = v(vlo2) + 0.02
dc vinlo $&start $&stop 2m
meas dc coarse_lo when v(outlo)=$half > /dev/null
let start = coarse_lo - 1m
let stop = coarse_lo + 1m
dc vinlo $&start $&stop 40u
meas dc trip_lo when v(outlo)=$half > /dev/null
set trip_lo = "$&trip_lo"
alter vinlo dc = $trip_lo
op
set out_lo = "$&v(outlo)"
set tap_lo = "$&v(vlo2)"
noise v(outlo) vinlo dec 20 1k 5g

* pump, both directions
noise v(vcup) vnoise dec 20 1k 5g
noise v(vcdn) vnoise dec 20 1k 5g

let supply = 2*$half
echo "$out_hi $out_lo $trip_hi $tap_hi $trip_lo $tap_lo $&supply" > jitter_trip.txt
* spectra are the even noise plots, after the four dc sweeps and op points above
setplot noise2
wrdata jitter_noise_hi.dat inoise_spectrum
setplot noise4
wrdata jitter_noise_lo.dat inoise_spectrum
setplot noise6
wrdata jitter_pump_up.dat onoise_spectrum
setplot noise8
wrdata jitter_pump_dn.dat onoise_spectrum
.endc
.end
