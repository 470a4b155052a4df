ilro lock to a reference at harmonic times the free-running frequency
.include ip/ilro.spice

.param harmonic=3 detune_pct=1 ref_phase=0
.param ffree=8e6
.param tramp=100n
.param fguess={harmonic*ffree*(1+detune_pct/100)}

* the lock-time runs (3x, 1.5%) keep 72 cycles, so that a lock time past 45 still shows
.param cycles={harmonic == 3 && abs(detune_pct) == 1.5 ? 72 : 45}

* supplies, vbench for the testbench cells and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vbench vddb 0 pwl(0 0 {tramp} {vdd})

* 10 uA reference with a 20 Mohm source impedance
iref vddb iref pwl(0 0 {tramp} 10u)
rref vddb iref 20meg

* en tied high, code 2 from the enable set in the control block
ren vdd en 10k
vinj1 inj1s 0 pulse(0 {vdd} 1 1n 1n 1 2)
rinj1 inj1s inj1 1k
rinj0 inj0 0 1k
rinj2 inj2 0 1k

* reference clock through a kit buffer, at a guess until the free period is known
vclock refa 0 pulse(0 {vdd} {tramp} 0.2n 0.2n {0.5/fguess-0.2n} {1/fguess})
xrefbuf refa 0 0 vddb vddb ref sky130_fd_sc_hd__buf_1

xdut vdd 0 iref en ref inj0 inj1 inj2 clk ilro

* next stage of clk
xclkbuf clk 0 0 vddb vddb clkload sky130_fd_sc_hd__buf_1
cclk clk 0 50f

* tighten reltol, because at the default the free frequency reads 1.2% high and the locked phase scatters by 1.6%
.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
let harmonic = @vharmonic_carrier[dc]
let detune = @vdetune_carrier[dc]
let phase = @vphase_carrier[dc]
let cycles = @vcycles_carrier[dc]

* free for 1.5 us, because the bias takes about 600 ns to start
save v(clk) v(ref) v(refa) v(vdd) vdd#branch
stop when time > 1.5u
tran 0.1n 40u 0 1n

* free period over the last four cycles before the pause, found from a rough one
let half = v(vdd)[length(v(vdd)) - 1]/2
let supply = 2*half
meas tran rough_first when v(clk)=$&half rise=1 td=0.8u > /dev/null
meas tran rough_second when v(clk)=$&half rise=2 td=0.8u > /dev/null
meas tran last_edge when v(clk)=$&half rise=LAST > /dev/null
let back = last_edge - 4.5*(rough_second - rough_first)
meas tran first_edge when v(clk)=$&half rise=1 td=$&back > /dev/null
let free_period = (last_edge - first_edge)/4
let free_hz = 1/free_period
let ref_period = 1/(harmonic*free_hz*(1 + detune/100))

* the new reference starts in a low phase of the old one, so its first edge is clean
delete all
stop when v(refa) < 0.01
resume

* reference from the next clk rise plus ref_phase of its period, injection on with it
let now = time[length(time) - 1]
let next_rise = last_edge + free_period*ceil((now + 5n - last_edge)/free_period)
let enable = next_rise + phase*ref_period
let ref_width = ref_period/2 - 0.2n
alter @vclock[pulse] = [ 0 $&supply $&enable 0.2n 0.2n $&ref_width $&ref_period ]
alter @vinj1[pulse] = [ 0 $&supply $&enable 1n 1n 1 2 ]
echo "$&free_period $&enable $&harmonic $&supply $&cycles $&first_edge" > lock_free.txt

* cycles periods of the slower of clk and ref/N, so that a clk that stays free still fits them
let slower = harmonic*ref_period
if free_period > slower
  let slower = free_period
end
let stop_time = enable + cycles*slower + 20n
delete all
stop when time > $&stop_time
resume
wrdata lock.dat v(clk) v(ref) i(vdd)
.endc

* parameter carriers for the control block
vharmonic_carrier harmonic_node 0 {harmonic}
vdetune_carrier detune_node 0 {detune_pct}
vphase_carrier phase_node 0 {ref_phase}
vcycles_carrier cycles_node 0 {cycles}
rharmonic_carrier harmonic_node 0 1meg
rdetune_carrier detune_node 0 1meg
rphase_carrier phase_node 0 1meg
rcycles_carrier cycles_node 0 1meg
.end
