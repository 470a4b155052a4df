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
* each input is a fixed level and an offset source in series, because alter takes the
* six digits of a substituted number, 10 uV at the upper tap, and the offset keeps nanovolts
iref2 vdd iref2 10u
rref2 vdd iref2 20meg
ven2 en2 0 {vdd}
xbias2 vdd 0 iref2 en2 nb2 nc2 pb2 pc2 ilro_bias
xladder2 vdd 0 en2 vhi2 vlo2 ilro_ladder
vbasehi basehi 0 {2*vdd/3}
vinhi inhi basehi dc 0 ac 1
vbaselo baselo 0 {vdd/3}
vinlo inlo baselo dc 0 ac 1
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
* every measure starts at -1, so that one that misses its event leaves a value the post rejects
save v(xosc.vc) v(xosc.vhi) v(xosc.vlo) v(xosc.set) v(xosc.reset) v(clk) v(vdd)
tran 0.05n 1.25u 0 1n
let half = v(vdd)[0]/2
set half = "$&half"
let ramp_low = -1
let ramp_high = -1
let first_edge = -1
let last_edge = -1
let hi_cross = -1
let hi_out = -1
let lo_cross = -1
let lo_out = -1
meas tran ramp_low when v(xosc.vc)=$&half*0.9 rise=4 > /dev/null
meas tran ramp_high when v(xosc.vc)=$&half*1.1 rise=4 > /dev/null
meas tran first_edge when v(clk)=$half rise=4 > /dev/null
meas tran last_edge when v(clk)=$half rise=6 > /dev/null
meas tran hi_cross when v(xosc.vc)=v(xosc.vhi) rise=4 > /dev/null
if hi_cross > 0
  meas tran hi_out when v(xosc.reset)=$half rise=1 td=$&hi_cross > /dev/null
end
meas tran lo_cross when v(xosc.vlo)=v(xosc.vc) rise=4 > /dev/null
if lo_cross > 0
  meas tran lo_out when v(xosc.set)=$half rise=1 td=$&lo_cross > /dev/null
end
echo "$&ramp_low $&ramp_high $&first_edge $&last_edge $&hi_cross $&hi_out $&lo_cross $&lo_out" > jitter_transient.txt

* trip points of both comparators together, one operating point a step. from the fixed
* level each offset steps out by 1 mV, twice as far each time, until its output has
* changed side, then closes in by false position, halving the output of an end that is kept
* twice (Illinois), which halves the bracket while both ends sit at the rails. a comparator
* stops once its output is within 5% of the supply of vdd/2.
save v(outhi) v(outlo) v(inhi) v(inlo) v(vhi2) v(vlo2)
setplot new
set search = $curplot
let band = 0.1*$half
let points = 0
let probe_hi = 0
let step_hi = 1m
let below_hi = 0
let above_hi = 0
let out_below_hi = 0
let out_above_hi = 0
let have_below_hi = 0
let have_above_hi = 0
let last_hi = 0
let done_hi = 0
let probe_lo = 0
let step_lo = 1m
let below_lo = 0
let above_lo = 0
let out_below_lo = 0
let out_above_lo = 0
let have_below_lo = 0
let have_above_lo = 0
let last_lo = 0
let done_lo = 0
repeat 24
  alter vinhi dc = $&probe_hi
  alter vinlo dc = $&probe_lo
  op
  set point = $curplot
  setplot $search
  let points = points + 1
  let out_hi = {$point}.v(outhi)
  let out_lo = {$point}.v(outlo)
  if abs(out_hi - $half) < band
    let done_hi = 1
  end
  if done_hi = 0
    if out_hi > $half
      if last_hi = 1
        let out_below_hi = $half + (out_below_hi - $half)/2
      end
      let above_hi = probe_hi
      let out_above_hi = out_hi
      let have_above_hi = 1
      let last_hi = 1
    else
      if last_hi = -1
        let out_above_hi = $half + (out_above_hi - $half)/2
      end
      let below_hi = probe_hi
      let out_below_hi = out_hi
      let have_below_hi = 1
      let last_hi = -1
    end
    if have_above_hi + have_below_hi = 2
      let probe_hi = below_hi + (above_hi - below_hi)*($half - out_below_hi)/(out_above_hi - out_below_hi)
    else
      if have_above_hi = 1
        let probe_hi = above_hi - step_hi
      else
        let probe_hi = below_hi + step_hi
      end
      let step_hi = 2*step_hi
    end
  end
  * comp_lo's output falls as its input rises through the tap
  if abs(out_lo - $half) < band
    let done_lo = 1
  end
  if done_lo = 0
    if out_lo < $half
      if last_lo = 1
        let out_below_lo = $half + (out_below_lo - $half)/2
      end
      let above_lo = probe_lo
      let out_above_lo = out_lo
      let have_above_lo = 1
      let last_lo = 1
    else
      if last_lo = -1
        let out_above_lo = $half + (out_above_lo - $half)/2
      end
      let below_lo = probe_lo
      let out_below_lo = out_lo
      let have_below_lo = 1
      let last_lo = -1
    end
    if have_above_lo + have_below_lo = 2
      let probe_lo = below_lo + (above_lo - below_lo)*($half - out_below_lo)/(out_above_lo - out_below_lo)
    else
      if have_above_lo = 1
        let probe_lo = above_lo - step_lo
      else
        let probe_lo = below_lo + step_lo
      end
      let step_lo = 2*step_lo
    end
  end
  if done_hi + done_lo = 2
    break
  end
end
let trip_hi = {$point}.v(inhi) - {$point}.v(vhi2)
let trip_lo = {$point}.v(inlo) - {$point}.v(vlo2)
let supply = 2*$half
echo "$&out_hi $&out_lo $&trip_hi $&trip_lo $&supply $&points $&done_hi $&done_lo" > jitter_trip.txt

* noise at the trip points, the spectrum being the plot before each integrated one
save all
noise v(outhi) vinhi dec 20 1k 5g
setplot previous
wrdata jitter_noise_hi.dat inoise_spectrum
noise v(outlo) vinlo dec 20 1k 5g
setplot previous
wrdata jitter_noise_lo.dat inoise_spectrum

* pump, both directions
noise v(vcup) vnoise dec 20 1k 5g
setplot previous
wrdata jitter_pump_up.dat onoise_spectrum
noise v(vcdn) vnoise dec 20 1k 5g
setplot previous
wrdata jitter_pump_dn.dat onoise_spectrum
.endc
.end
