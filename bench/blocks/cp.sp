ilro_cp currents, supply, drain capacitance and reversal
.param model_only=0
.csparam vddv={vdd}
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
ven en 0 {vdd}
iref vdd iref 10u
rref vdd iref 20meg
xbias vdd 0 iref en nb nc pb pc ilro_bias

* up and dn from kit inverters: dn rises at 20 ns with vc at 2vdd/3, up rises at 60 ns with vc at vdd/3
vupin upin 0 dc 0 pwl(0 0 20n 0 20.05n {vdd} 60n {vdd} 60.05n 0)
vdnin dnin 0 dc {vdd} pwl(0 {vdd} 20n {vdd} 20.05n 0 60n 0 60.05n {vdd})
xiup upin 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xidn dnin 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2

xcp vddp 0 up dn en nb nc pb pc vc ilro_cp
vvc vc 0 dc {vdd/2} ac 1 pwl(0 {2*vdd/3} 40n {2*vdd/3} 45n {vdd/3})

.control
let model_only = @vmodel_only_carrier[dc]

* vc at 0.45, vdd/3, vdd/2, 2vdd/3, vdd-0.45, then the swing's ends with 30 mV of overshoot.
* one operating point per vc and state; the model reads vdd/3, vdd/2 and 2vdd/3 only
let points = vector(7)
let points[0] = 0.45
let points[1] = vddv/3
let points[2] = vddv/2
let points[3] = 2*vddv/3
let points[4] = vddv-0.45
let points[5] = vddv/3-0.03
let points[6] = 2*vddv/3+0.03
let mid = vddv/2
set indices = ( 0 1 2 3 4 5 6 )
if model_only > 0.5
  set indices = ( 1 2 3 )
end

* source, up high
alter vupin dc=0
alter vdnin dc=$&vddv
set source = ( )
foreach k $indices
  let level = points[$k]
  alter vvc dc=$&level
  op
  let y = 1e6*i(vvc)
  set source = ( $source $&y )
  if $k = 2
    let y = -1e6*i(vddp)
    set idd_up = $&y
  end
end

* sink, dn high
alter vupin dc=$&vddv
alter vdnin dc=0
set sink = ( )
foreach k $indices
  let level = points[$k]
  alter vvc dc=$&level
  op
  let y = -1e6*i(vvc)
  set sink = ( $sink $&y )
  if $k = 2
    let y = -1e6*i(vddp)
    set idd_dn = $&y
  end
end

* the model's runs stop at its six currents
if model_only > 0.5
  echo "source_lo_ua = $source[1]"
  echo "source_mid_ua = $source[2]"
  echo "source_hi_ua = $source[3]"
  echo "sink_lo_ua = $sink[1]"
  echo "sink_mid_ua = $sink[2]"
  echo "sink_hi_ua = $sink[3]"
else

* drain capacitance at vdd/2, up high then dn high
alter vvc dc=$&mid
alter vupin dc=0
alter vdnin dc=$&vddv
ac lin 1 1meg 1meg
let cap = -1e15*imag(i(vvc))/(2*pi*1e6)
set cap_up = $&cap
alter vupin dc=$&vddv
alter vdnin dc=0
ac lin 1 1meg 1meg
let cap = -1e15*imag(i(vvc))/(2*pi*1e6)
set cap_dn = $&cap

* disabled: vc at vdd/2 shows the hold switch's current
alter ven dc=0
op
let supply = -1e6*i(vddp)
set idd_off = $&supply
let hold = -1e6*i(vvc)
set hold = $&hold
alter ven dc=$&vddv

* flatness against the value at vdd/2, over 0.45 V to vdd-0.45 V
let dev = 0
let err = 0
foreach k 1 2 4 5
  let dev = max(dev, abs($source[$k]/$source[3]-1))
  let dev = max(dev, abs($sink[$k]/$sink[3]-1))
end
let dev = 100*dev

* error against 10 uA at the swing's ends
foreach k 2 4 6 7
  let err = max(err, abs($source[$k]/10-1))
  let err = max(err, abs($sink[$k]/10-1))
end
let err = 100*err
let mismatch = 200*($source[3]-$sink[3])/($source[3]+$sink[3])

echo "source_045_ua = $source[1]"
echo "source_lo_ua = $source[2]"
echo "source_mid_ua = $source[3]"
echo "source_hi_ua = $source[4]"
echo "source_top_ua = $source[5]"
echo "sink_045_ua = $sink[1]"
echo "sink_lo_ua = $sink[2]"
echo "sink_mid_ua = $sink[3]"
echo "sink_hi_ua = $sink[4]"
echo "sink_top_ua = $sink[5]"
echo "deviation_pct = $&dev"
echo "swing_error_pct = $&err"
echo "mismatch_pct = $&mismatch"
echo "idd_up_ua = $idd_up"
echo "idd_dn_ua = $idd_dn"
echo "idd_off_ua = $idd_off"
echo "hold_ua = $hold"
echo "cap_up_ff = $cap_up"
echo "cap_dn_ff = $cap_dn"

* reversal: from the instant up and dn cross to the current's zero crossing, and the charge
* left over against an ideal step at that zero crossing
save i(vvc) v(up) v(dn)
tran 2p 80n
meas tran edge_dn when v(dn)=v(up) cross=1 td=10n
meas tran zero_dn when i(vvc)=0 fall=1 td=10n
meas tran before_dn avg i(vvc) from=15n to=19n
meas tran after_dn avg i(vvc) from=30n to=38n
meas tran q_dn integ i(vvc) from=18n to=30n
meas tran edge_up when v(up)=v(dn) cross=1 td=50n
meas tran zero_up when i(vvc)=0 rise=1 td=50n
meas tran before_up avg i(vvc) from=52n to=59n
meas tran after_up avg i(vvc) from=70n to=78n
meas tran q_up integ i(vvc) from=58n to=70n
let rev_dn = 1e9*(zero_dn-edge_dn)
let rev_up = 1e9*(zero_up-edge_up)
let inj_dn = 1e15*(q_dn-before_dn*(zero_dn-18n)-after_dn*(30n-zero_dn))
let inj_up = 1e15*(q_up-before_up*(zero_up-58n)-after_up*(70n-zero_up))
echo "reversal_dn_ns = $&rev_dn"
echo "reversal_up_ns = $&rev_up"
echo "charge_dn_fc = $&inj_dn"
echo "charge_up_fc = $&inj_up"
end
.endc

* parameter carrier for the control block
vmodel_only_carrier model_only_node 0 {model_only}
rmodel_only_carrier model_only_node 0 1meg
.end
