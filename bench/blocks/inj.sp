ilro_inj charge per half period, offset, supply current and idle turn-off
.param fref=8e6 code=2 vcpos=0 model_only=0
* vcpos -1, 0, 1 puts vc at vdd/3 - 30 mV, vdd/2, 2vdd/3 + 30 mV
.param tper={1/fref} thalf={0.5/fref}
.param tm0={ceil(600n*fref)*tper}
.param nper={ceil(500n*fref)}
.param tm1={tm0+nper*tper}
.param tre={tm1+ceil(700n*fref)*tper+thalf/2}
.param tlow={tre+ceil(400n*fref)*tper+thalf/2}
.param toff={tlow+600n}
.param tend={toff+200n}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}
.csparam fr={fref}
* code 0 is judged against one unit
.csparam itail={max(code,1)*0.625e-6}
.csparam toff={toff}
.csparam tm0={tm0}
.csparam tm1={tm1}
.csparam tre={tre}
.csparam tlow={tlow}
.csparam tend={tend}
.csparam vsup={vdd}

vdd vdd 0 {vdd}
vddi vddi 0 {vdd}
* en high from the operating point and low only at the end. the bias restarts from en rising, which
* the freerun bench's start-up case from en covers, so this bench spends no time on it
ven en 0 pwl(0 {vdd} {toff} {vdd} {toff+1n} 0)
iref vdd iref 10u
rref vdd iref 20meg
xbias vdd 0 iref en nb nc pb pc ilro_bias

* code through series resistors
vi0 s0 0 {vdd*b0}
vi1 s1 0 {vdd*b1}
vi2 s2 0 {vdd*b2}
ri0 s0 inj0 10k
ri1 s1 inj1 10k
ri2 s2 inj2 10k

* ref runs, stops high after its edge at tm1, runs again from tre, stops low after its edge at tlow
vpl pl 0 pulse(0 {vdd} 0 0.2n 0.2n {thalf-0.2n} {tper})
bref refin 0 v = time < {tm1+thalf/2} ? v(pl) : (time < {tre} ? {vdd} : (time < {tlow+thalf/2} ? v(pl) : 0))
xbuf refin 0 0 vdd vdd ref sky130_fd_sc_hd__buf_1

vvc vc 0 {vdd/2+vcpos*(vdd/6+0.03)}
xinj vddi 0 en ref inj0 inj1 inj2 nb nc vc ilro_inj

.control
let model_only = @vmodel_only_carrier[dc]
save i(vvc) i(vddi) v(xinj.act)
let ts = 10e-12

* the model reads only the window of whole periods, which ends at tm1
let tstop = tend
if model_only > 0.5
  let tstop = tm1 + 10n
end
tran $&ts $&tstop 0 50p
linearize
let t = time
let iout = i(vvc)
let isup = -i(vddi)
let act = v(xinj.act)
let half = 0.5/fr

* window of whole periods after settling
let n0 = floor(tm0/ts)
let n1 = floor(tm1/ts)-1
let tw = t[n0,n1]
let iw = iout[n0,n1]
let iavg = mean(iw)*1e6
let idd = mean(isup[n0,n1])*1e6

* sign of the input half period, shifted for the most charge
let best = -1e9
let bestshift = 0
let k = 0
while k < 200
  let shift = k*half/100
  let phase = (tw-shift)*fr
  let frac = phase-floor(phase)
  let sgn = 1-2*(frac ge 0.5)
  let q = mean(iw*sgn)
  if q > best
    let best = q
    let bestshift = shift
  end
  let k = k+1
end
let charge = 100*best/itail
let delay = bestshift*1e9

echo "charge_pct = $&charge"
echo "delay_ns = $&delay"
echo "iavg_ua = $&iavg"
echo "idd_ua = $&idd"

* ref stopped high, stopped low, then en low
if model_only < 0.5
  let ioff = iout[floor((tend-10e-9)/ts)]*1e9
  let istophi = iout[floor((tm1+500e-9)/ts)]*1e9
  let istoplo = iout[floor((tlow+500e-9)/ts)]*1e9
  let ahi = act[floor(tm1/ts),floor((tm1+600e-9)/ts)]
  let idlehi = mean(ahi gt vsup/2)*600
  let alo = act[floor(tlow/ts),floor((tlow+600e-9)/ts)]
  let idlelo = mean(alo gt vsup/2)*600
  * restart counts from the first edge after tre
  let are = act[floor(tre/ts),floor((tre+300e-9)/ts)]
  let restart = mean(are lt vsup/2)*300-half*1e9/2

  echo "off_en_na = $&ioff"
  echo "stop_high_na = $&istophi"
  echo "stop_low_na = $&istoplo"
  echo "idle_high_ns = $&idlehi"
  echo "idle_low_ns = $&idlelo"
  echo "restart_ns = $&restart"
end
.endc

* parameter carrier for the control block
vmodel_only_carrier model_only_node 0 {model_only}
rmodel_only_carrier model_only_node 0 1meg
.end
