ilro lock at 3x with the lock detector beside the transistors
.include ip/ilro.spice

.param harmonic=3 detune_pct=1
.param ffree=8e6 tinj=1.5u
.param tramp=100n
.param fref={harmonic*ffree*(1+detune_pct/100)}

* supplies, vbench for the testbench cells and reference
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

* lock detector, harmonic code 1 (N = 3), reset released by the injection enable
abits [clk ref inj1] [clk_d ref_d rst_n_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
aharmonic1 harmonic_1_d logic_low
.model logic_low d_pulldown
aharmonic0 harmonic_0_d logic_high
.model logic_high d_pullup
adetector [clk_d ref_d rst_n_d harmonic_1_d harmonic_0_d] [lock_d] lockdet
.model lockdet d_cosim simulation="ivlng" sim_args=["lock_detect.vvp"]
alock [lock_d] [lock] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd}
rlock lock 0 100k

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
set enable = 1.5e-6

shell iverilog -g2012 -o lock_detect.vvp $ROOT/bench/lock_detect_cosim.v $ROOT/rtl/ilro_lockdet.sv

* run one paused transient, because Icarus cannot start twice in one ngspice process
save v(clk) v(ref) v(lock) v(refa) v(vdd) v(harmonic_node) v(detune_node)
stop when time > 1.46u
tran 0.1n 28u 0 1n

* free period over three cycles before the pause
let harmonic = v(harmonic_node)[0]
let detune = v(detune_node)[0]
let half = v(vdd)[length(v(vdd)) - 1]/2
let supply = 2*half
meas tran first_edge when v(clk)=$&half rise=1 td=0.8u > /dev/null
meas tran last_edge when v(clk)=$&half rise=4 td=0.8u > /dev/null
let free_period = (last_edge - first_edge)/3
let free_hz = 1/free_period
echo "$&free_period $enable $&harmonic $&supply 150 $&first_edge" > lock_detect_free.txt

* the new reference starts in a low phase of the old one, so its first edge is clean
delete all
stop when v(refa) < 0.01
resume
let ref_period = 1/(harmonic*free_hz*(1 + detune/100))
let ref_start = time[length(time) - 1] + 5n
let ref_width = ref_period/2 - 0.2n
alter @vclock[pulse] = [ 0 $&supply $&ref_start 0.2n 0.2n $&ref_width $&ref_period ]

* 152 free periods hold 150 cycles whether clk locks or not
let stop_time = $enable + 152*free_period + 20n
delete all
stop when time > $&stop_time
resume
wrdata lock_detect.dat v(clk) v(ref) v(lock)
.endc
.end
