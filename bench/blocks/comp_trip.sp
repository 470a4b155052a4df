ilro_comp trip points on the ladder taps, both uses
.param model_only=0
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
let model_only = @vmodel_only_carrier[dc]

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

* Each trip point is bisected on the output's crossing of vdd/2, from 60 mV either side of its
* tap down to 20 uV, and read on a straight line between the last two points. Inputs are kept
* as offsets from the tap, because ngspice writes a number into a string with six digits. A trip
* outside 60 mV ends the run with an error rather than a stale figure

* comp_hi, vc around vhi
set low = -0.06
set high = 0.06
alter vch dc = $vh + $low
op
let above = v(outh) - $half
set above_low = $&above
alter vch dc = $vh + $high
op
let above = v(outh) - $half
set above_high = $&above
let crossed = $above_low*$above_high lt 0
if crossed = 0
  echo "comp_hi does not trip within 60 mV of vhi"
  quit 1
end
let width = $high - $low
while width > 20u
  let middle = ($low + $high)/2
  set middle = $&middle
  alter vch dc = $vh + $middle
  op
  let above = v(outh) - $half
  if above*$above_low gt 0
    set low = $middle
    set above_low = $&above
  else
    set high = $middle
    set above_high = $&above
  end
  let width = $high - $low
end
let offset = $low + ($high - $low)*$above_low/($above_low - $above_high)
let vtrip = $vh + offset
let trip = offset*1000
echo "trip_hi_mv = $&trip"
echo "vtrip_hi_v = $&vtrip"
set vth = $&vtrip

* quiet current 10 mV either side of vhi and peak current within 0.5 mV of the trip, which the
* model does not read
if model_only < 0.5
  set quiet = 0
  foreach distance -0.01 0.01
    alter vch dc = $vh + $distance
    op
    let quiet = max($quiet, -i(vddh)*1e6)
    set quiet = $&quiet
  end
  let start = $vth - 0.5m
  let stop = $vth + 0.5m
  dc vch $&start $&stop 20u
  let ihi = vecmax(-i(vddh))*1e6
  echo "icomp_hi_ua = $quiet"
  echo "icomp_hi_peak_ua = $&ihi"
end
alter vch dc = $vl

* comp_lo, vc around vlo
set low = -0.06
set high = 0.06
alter vcl dc = $vl + $low
op
let above = v(outl) - $half
set above_low = $&above
alter vcl dc = $vl + $high
op
let above = v(outl) - $half
set above_high = $&above
let crossed = $above_low*$above_high lt 0
if crossed = 0
  echo "comp_lo does not trip within 60 mV of vlo"
  quit 1
end
let width = $high - $low
while width > 20u
  let middle = ($low + $high)/2
  set middle = $&middle
  alter vcl dc = $vl + $middle
  op
  let above = v(outl) - $half
  if above*$above_low gt 0
    set low = $middle
    set above_low = $&above
  else
    set high = $middle
    set above_high = $&above
  end
  let width = $high - $low
end
let offset = $low + ($high - $low)*$above_low/($above_low - $above_high)
let vtrip = $vl + offset
let trip = offset*1000
echo "trip_lo_mv = $&trip"
echo "vtrip_lo_v = $&vtrip"
set vtl = $&vtrip

* quiet current 10 mV either side of vlo and peak current within 0.5 mV of the trip, then the
* input capacitance and noise, none of which the model reads
if model_only < 0.5
  set quiet = 0
  foreach distance -0.01 0.01
    alter vcl dc = $vl + $distance
    op
    let quiet = max($quiet, -i(vddo)*1e6)
    set quiet = $&quiet
  end
  let start = $vtl - 0.5m
  let stop = $vtl + 0.5m
  dc vcl $&start $&stop 20u
  let ilo = vecmax(-i(vddo))*1e6
  echo "icomp_lo_ua = $quiet"
  echo "icomp_lo_peak_ua = $&ilo"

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
end
.endc

* parameter carrier for the control block
vmodel_only_carrier model_only_node 0 {model_only}
rmodel_only_carrier model_only_node 0 1meg
.end
