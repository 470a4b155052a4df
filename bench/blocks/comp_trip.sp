ilro_comp trip points on the ladder taps, both uses
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 10u
rref vdd iref 20meg
xbias vdd 0 iref en nb nc pb pc ilro_bias

* own supplies for the ladder and each comparator
vddl vddl 0 {vdd}
vddh vddh 0 {vdd}
vddo vddo 0 {vdd}
xladder vddl 0 en vhi vlo ilro_ladder

* comp_hi resets the latch, comp_lo sets it
vch vch 0 {vdd/2} ac 1
vcl vcl 0 {vdd/2} ac 1
xhi vddh 0 en vch vhi outh nb pb ilro_comp
xlo vddo 0 en vlo vcl outl nb pb ilro_comp

.control

op
set vh = $&v(vhi)
set vl = $&v(vlo)
let half = v(vdd)/2
set half = $&half
let iladder = -i(vddl)*1e6
let spacing = ((v(vhi) - v(vlo))/(v(vdd)/3) - 1)*100
let middle = ((v(vhi) + v(vlo))/2 - v(vdd)/2)*1000
echo "ladder_ua = $&iladder"
echo "tap_spacing_pct = $&spacing"
echo "tap_middle_mv = $&middle"

* comp_hi, vc around vhi. a trip outside the coarse sweep ends the run with an error
* rather than leaving a stale measure; the quiet current is read 10 mV either side of the tap
let start = $vh - 0.06
let stop = $vh + 0.06
dc vch $&start $&stop 0.5m
let crossed = (v(outh)[0] - $half)*(v(outh)[240] - $half) lt 0
if crossed = 0
  echo "comp_hi does not trip within 60 mV of vhi"
  quit 1
end
meas dc vtrip_hi when v(outh)=$half > /dev/null
let iquiet = max(-i(vddh)[100], -i(vddh)[140])*1e6
set iquiet = $&iquiet
let start = vtrip_hi - 0.5m
let stop = vtrip_hi + 0.5m
dc vch $&start $&stop 20u
meas dc vtrip_hi when v(outh)=$half > /dev/null
let trip = (vtrip_hi - $vh)*1000
let ihi = vecmax(-i(vddh))*1e6
echo "trip_hi_mv = $&trip"
echo "vtrip_hi_v = $&vtrip_hi"
echo "icomp_hi_ua = $iquiet"
echo "icomp_hi_peak_ua = $&ihi"
set vth = $&vtrip_hi
alter vch dc = $vl

* comp_lo, vc around vlo
let start = $vl - 0.06
let stop = $vl + 0.06
dc vcl $&start $&stop 0.5m
let crossed = (v(outl)[0] - $half)*(v(outl)[240] - $half) lt 0
if crossed = 0
  echo "comp_lo does not trip within 60 mV of vlo"
  quit 1
end
meas dc vtrip_lo when v(outl)=$half > /dev/null
let iquiet = max(-i(vddo)[100], -i(vddo)[140])*1e6
set iquiet = $&iquiet
let start = vtrip_lo - 0.5m
let stop = vtrip_lo + 0.5m
dc vcl $&start $&stop 20u
meas dc vtrip_lo when v(outl)=$half > /dev/null
let trip = (vtrip_lo - $vl)*1000
let ilo = vecmax(-i(vddo))*1e6
echo "trip_lo_mv = $&trip"
echo "vtrip_lo_v = $&vtrip_lo"
echo "icomp_lo_ua = $iquiet"
echo "icomp_lo_peak_ua = $&ilo"
set vtl = $&vtrip_lo

* input capacitance and noise at each trip point
alter vch dc = $vth
alter vcl dc = $vtl
ac lin 1 1meg 1meg
let cin = -imag(i(vch))/(2*pi*1e6)*1e15
echo "cin_hi_ff = $&cin"
let cin = -imag(i(vcl))/(2*pi*1e6)*1e15
echo "cin_lo_ff = $&cin"
ac lin 1 1k 1k
let gain = mag(v(xhi.x))
set gain_hi = $&gain
let gain = mag(v(xlo.x))
set gain_lo = $&gain


noise v(xhi.x) vch dec 10 10 10g
let total = onoise_total/$gain_hi*1000
echo "noise_hi_mv = $&total"
noise v(xlo.x) vcl dec 10 10 10g
let total = onoise_total/$gain_lo*1000
echo "noise_lo_mv = $&total"
noise v(vhi) vch dec 10 10 10g
let total = onoise_total*1000
echo "tap_noise_hi_mv = $&total"
.endc
.end
