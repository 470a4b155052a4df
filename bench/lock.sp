ilro lock to a reference at harmonic times the free-running frequency
.include ip/ilro.spice

.param harmonic=3 detune_pct=1
.param ffree=8e6 tinj=1
.param tramp=100n tfree=1.4u
.param fref={harmonic*ffree*(1+detune_pct/100)}

* supplies, ramped together; vbench feeds the bench's own cells and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vbench vddb 0 pwl(0 0 {tramp} {vdd})

* 10 uA reference with a 20 Mohm source impedance
iref vddb iref pwl(0 0 {tramp} 10u)
rref vddb iref 20meg

* en tied high, code 2 from tinj on
ren vdd en 10k
vinj1 inj1s 0 pwl(0 0 {tinj} 0 {tinj+1n} {vdd})
rinj1 inj1s inj1 1k
rinj0 inj0 0 1k
rinj2 inj2 0 1k

* reference clock through a kit buffer
vclock refa 0 pulse(0 {vdd} {tramp} 0.2n 0.2n {0.5/fref-0.2n} {1/fref})
xrefbuf refa 0 0 vddb vddb ref sky130_fd_sc_hd__buf_1

xdut vdd 0 iref en ref inj0 inj1 inj2 clk ilro

* next stage of clk
xclkbuf clk 0 0 vddb vddb clkload sky130_fd_sc_hd__buf_1
cclk clk 0 50f

* parameter carriers, read back by the control block
vharmonic harmonic_node 0 {harmonic}
vdetune detune_node 0 {detune_pct}
rharmonic harmonic_node 0 1meg
rdetune detune_node 0 1meg

* edge times need a tight tolerance: at the default, ref's breakpoints and the 1 ns step move
* single periods by up to 0.8%
.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* injection enable, tramp + tfree. the bias takes about 600 ns to start, so 1.4 us leaves the
* post five settled free periods before the enable
set enable = 1.5e-6

* first pass, free
save v(clk) v(vdd) v(harmonic_node) v(detune_node)
tran 0.1n 1.5u 0 1n
let harmonic = v(harmonic_node)[0]
let detune = v(detune_node)[0]
let half = v(vdd)[length(v(vdd)) - 1]/2
let supply = 2*half
meas tran first_edge when v(clk)=$&half rise=1 td=0.8u > /dev/null
meas tran last_edge when v(clk)=$&half rise=5 td=0.8u > /dev/null
let first_period = (last_edge - first_edge)/4
let free_hz = 1/first_period
set free_hz = $&free_hz
let tstop = $enable + 72/(free_hz*(1 + detune/100)) + 20n

* 14 us of simulated time in all; a clock too slow for 72 periods then fails in the post
if tstop > 12.5u
  let tstop = 12.5u
end
echo "$&first_period $enable $&harmonic $&supply" > lock_first_pass.txt

* second pass, locked
alterparam ffree = $free_hz
alterparam tinj = $enable
reset
save v(clk) v(ref) vdd#branch
tran 0.1n $&tstop 0 1n
wrdata lock.dat v(clk) v(ref) i(vdd)
.endc
.end
