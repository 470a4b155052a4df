ilro pins: input capacitance and switching threshold of ref, en and inj0..2, clk edges, clk with en low and the periods after en rises
.include ip/ilro.spice

* en rises at ten, ref runs from tref at fref, the inj pins step and ramp from tinj, ref stops
* and ramps from tslow, en falls at tfall and ramps from tenramp. ramps take 300 ns, because at
* ss, -40 C a first stage lags a 100 ns ramp by 0.06 V each way
.param tramp=100n ten=400n tref=1.75u fref=24e6
.param tedge=1n tsweep=300n
.param tinj={tref+400n}
.param tstep={tinj+2*tsweep+450n}
.param tinj0={tstep+350n}
.param tinj2={tinj0+2*tsweep+450n}
.param tslow={tinj2+2*tsweep+450n}
.param tfall={tslow+2*tsweep+100n}
.param tenramp={tfall+100n}
.param tend={tenramp+2*tsweep+60n}
.param nref={floor((tslow-50n-tref)*fref)}
.csparam tend={tend}

vdd vdd 0 pwl(0 0 {tramp} {vdd})

* every pin from a source through 1 kohm with 1 ns edges, code 2 in normal use
ven ens 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd} {tfall} {vdd} {tfall+tedge} 0
+ {tenramp} 0 {tenramp+tsweep} {vdd} {tenramp+tsweep+50n} {vdd} {tenramp+2*tsweep+50n} 0)
ren ens en 1k

* ref: a burst at fref, then a slow rise and fall
vrefrun refr 0 pulse(0 {vdd} {tref} {tedge} {tedge} {0.5/fref-tedge} {1/fref} {nref})
vrefslow refs refr pwl(0 0 {tslow} 0 {tslow+tsweep} {vdd} {tslow+tsweep+50n} {vdd} {tslow+2*tsweep+50n} 0)
rref refs ref 1k

* inj1 ramps down and up at code 2, inj0 and inj2 step up and down, inj1 steps down, up and down,
* inj0 and inj2 ramp up and down alone, and inj1 returns. before each ramp down a pin is held at
* vdd for 200 ns and at 0.7 vdd for 100 ns, so that the injection mirror settles at both levels
vinj0 inj0s 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd} {tstep+50n} {vdd} {tstep+50n+tedge} 0
+ {tinj0} 0 {tinj0+tsweep} {vdd} {tinj0+tsweep+200n} {vdd} {tinj0+tsweep+200n+tedge} {0.7*vdd}
+ {tinj0+tsweep+300n} {0.7*vdd} {tinj0+1.7*tsweep+300n} 0)
vinj1 inj1s 0 pwl(0 0 {tramp} {vdd} {tinj} {vdd} {tinj+tedge} {0.7*vdd} {tinj+100n} {0.7*vdd}
+ {tinj+100n+0.7*tsweep} 0 {tinj+150n+0.7*tsweep} 0 {tinj+150n+1.7*tsweep} {vdd}
+ {tstep+200n} {vdd} {tstep+200n+tedge} 0 {tstep+250n} 0 {tstep+250n+tedge} {vdd}
+ {tstep+300n} {vdd} {tstep+300n+tedge} 0 {tslow-50n} 0 {tslow-50n+tedge} {vdd})
vinj2 inj2s 0 pwl(0 0 {tstep+100n} 0 {tstep+100n+tedge} {vdd} {tstep+150n} {vdd} {tstep+150n+tedge} 0
+ {tinj2} 0 {tinj2+tsweep} {vdd} {tinj2+tsweep+200n} {vdd} {tinj2+tsweep+200n+tedge} {0.7*vdd}
+ {tinj2+tsweep+300n} {0.7*vdd} {tinj2+1.7*tsweep+300n} 0)
rinj0 inj0s inj0 1k
rinj1 inj1s inj1 1k
rinj2 inj2s inj2 1k

* 10 uA reference with a 20 Mohm source impedance
iref vdd iref pwl(0 0 {tramp} 10u)
rrefi vdd iref 20meg

xosc vdd 0 iref en ref inj0 inj1 inj2 clk ilro

* next stage of clk
xclkbuf clk 0 0 vdd vdd clkload sky130_fd_sc_hd__buf_1
cclk clk 0 50f

* tight truncation error, because at the default the clk edges take one or two steps and read
* three times slower
.options trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(en) v(ref) v(inj0) v(inj1) v(inj2) i(ven) i(vrefrun) i(vinj0) i(vinj1) i(vinj2)
+ v(xosc.xinj.n1) v(xosc.xinj.onb) v(xosc.xinj.pg) v(xosc.xbias.enb)
tran 0.1n $&tend 0 0.5n
wrdata pins.dat v(clk) v(vdd) v(en) v(ref) v(inj0) v(inj1) v(inj2) i(ven) i(vrefrun) i(vinj0) i(vinj1)
+ i(vinj2) v(xosc.xinj.n1) v(xosc.xinj.onb) v(xosc.xinj.pg) v(xosc.xbias.enb)
.endc
.end
