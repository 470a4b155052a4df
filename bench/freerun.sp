ilro free-running from a supply ramp with en tied high, or from en rising with the supply up
.include ip/ilro.spice

.param tramp=100n
.param code=0 ref_high=0 en_rise=0 iref_ua=10
.param fref=24e6 tref=1u
.param en_tied={en_rise > 0 ? 0 : 1}
.param en_step={max(en_rise, tramp+1n)}

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vbench vddb 0 pwl(0 0 {tramp} {vdd})

* 10 uA reference with a 20 Mohm source impedance
iref vddb iref pwl(0 0 {tramp} {iref_ua*1u})
rref vddb iref 20meg

* enable and injection code
ven ens 0 pwl(0 0 {tramp} {vdd*en_tied} {en_step} {vdd*en_tied} {en_step+1n} {vdd})
ren ens en 10k
vinj0 inj0s 0 {vdd*(code-2*floor(code/2))}
vinj1 inj1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vinj2 inj2s 0 {vdd*floor(code/4)}
rinj0 inj0s inj0 1k
rinj1 inj1s inj1 1k
rinj2 inj2s inj2 1k
* stop ref after tref so that the idle timer times out after real edges
.param burst={code > 0 ? en_tied : 0}
vclock refa 0 pulse({vdd*ref_high} {vdd*(ref_high+burst*(1-2*ref_high))} {burst > 0 ? tramp : 1} 0.2n 0.2n {0.5/fref-0.2n} {1/fref} {floor(tref*fref)})
xrefbuf refa 0 0 vddb vddb ref sky130_fd_sc_hd__buf_1

xdut vdd 0 iref en ref inj0 inj1 inj2 clk ilro

* next stage of clk
xclkbuf clk 0 0 vddb vddb clkload sky130_fd_sc_hd__buf_1
cclk clk 0 50f

* tighten reltol, because at the default ref's breakpoints and the 1 ns step move single periods by up to 0.8%
.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(en) vdd#branch
tran 0.1n 2.5u 0 1n
wrdata freerun.dat v(clk) v(vdd) v(en) i(vdd)
.endc
.end
