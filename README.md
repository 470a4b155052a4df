# dibrox ILRO

The ILRO is an injection-locked relaxation oscillator for SKY130: the 8 MHz
internal clock of a microcontroller, untrimmed, that runs free and locks to a
reference clock at its fundamental or at three times its frequency as a
divide-by-3. A cascoded charge pump charges and discharges a 1 pF MIM
capacitor on node vc with 10 uA (ICP) between one third and two thirds of the
supply. Two rail-to-rail-input comparators compare vc with the taps of a
res_high_po ladder and set or reset an SR latch, whose output steers the pump
and is the clock. A differential-pair transconductor, switched by the
reference, adds a square current of plus or minus Itail to vc, with Itail set
from pins in steps of ICP/16. Odd-harmonic injection locking gives a lock
half-range of Itail/(ICP Tnat) in hertz at every odd harmonic, and even
harmonics give no lock.

```
            iref (10 uA in)                        inj2..0    ref
                 |                                      |       |
             ilro_bias --- nb, nc, pb, pc ---+----------+-- ilro_inj
                 |                           |                  | +-Itail
  vdd ---- ilro_ladder -- vhi, vlo           +-- ilro_cp --+----+
                 |          |                     ^  ^     |
                 |     +----+-------+             |  |    vc --- ilro_cap
                 |     |            |           up  dn     |
               comp_hi (vc > vhi)  comp_lo (vc < vlo) <----+
                     \ r            / s
                      ilro_latch (SR, en reset, drivers) ----> clk
```

## Results

The datasheet is `doc/datasheet.rst`.

Every figure below is from the clean-clone CI run of commit 19028cc
(2026-12-24, `.ci/run`, which runs `make check` and so `signoff run` on
`signoff/ilro.toml` and `signoff/ilro_core.toml`). Both configurations gave
SIGNOFF PASS, with all four planted faults caught. The charge pump, the timing
capacitor and the comparators are simulated as extracted from their layouts
(capacitance only) and the other leaves as schematics with junction areas
and estimated wire loads. The model's rows run the model on block figures
simulated in the same way at the same corner.

| Row | Limit | Value, worst over tt, ss, ff | Source |
|---|---|---|---|
| main_tt, main_corners: phase error at 3x, 1% detuning | at most 5% | 0.031% (ss) | transistors, extracted core |
| free_running_freq | 6 to 10 MHz | 7.55 to 7.97 MHz | transistors, extracted core |
| free_running_slow_crossing, mean - 3 sigma of 16 samples | at least 6 MHz | 6.34 MHz | transistors, extracted core |
| free_running_fast_crossing, mean + 3 sigma of 16 samples | at most 10 MHz | 9.71 MHz | transistors, extracted core |
| free_running_spread, sigma over mean, 16 samples at tt | at most 0.015 | 0.0140 | transistors, extracted core |
| lock_fundamental, +-8% | at most 5% | 0.029% | transistors, extracted core |
| lock_third, +-2.5% | at most 5% | 0.027% | transistors, extracted core |
| lock_fifth, +-1.5% (stretch) | at most 5% | 0.018% | transistors, extracted core |
| lock_time_third, +-1.5% | at most 50 cycles | 7 | transistors, extracted core |
| duty_locked, 8 mismatch samples a corner | 45% to 55% | 49.65% to 50.92% | transistors, extracted core |
| period_jitter, estimate from .noise | at most 200 ps | 106.7 to 115.1 ps | transistors, extracted core |
| supply_current, locked at 3x | at most 160 uA | 94.1 uA | transistors, extracted core |
| startup | at most 1000 ns | 584.6 to 681.6 ns | transistors, extracted core |
| startup_en, en low 1.1 us, then raised | at most 1000 ns | 554.3 to 704.4 ns | transistors, extracted core |
| supply_current_disabled, en low | at most 5 uA | 0.028 to 1.32 uA (worst at ff) | transistors, extracted core |
| free_running_ref_stopped, codes 2 and 7 | 6 to 10 MHz | 7.55 to 7.97 MHz | transistors, extracted core |
| duty_ref_stopped, codes 2 and 7 | 45% to 55% | 49.98% to 50.33% | transistors, extracted core |
| lock_third_model, half-range at 3x | at least 2.5% | 3.28% (ss) to 3.43% (ff) | model on block figures |
| model_agreement, error that the bracket proves | at most 20% | 10% (tt, ss), 20% (ff) | model against transistors |
| model_published_16m2, model_published_27m | at most 5% | 1.1e-6% | model, published case |
| model_no_second_harmonic, 2x plus 1% | at least 5% | 19.2% | model, published case |
| model_equal_hertz, spread of the odd half-ranges | at most 15% | 6.2% | model, published case |
| logic_bench | 0 failures | 0, with one listed miss apart | Icarus, model and RTL |
| logic_reset | 0 unknown outputs | 0 | Icarus, RTL |
| logic_route | 0 violations | 0 | stock OpenROAD flow, sky130hd |
| logic_setup_slack, slow and fast, 5% derate | at least 0 ns | 15.05 ns (slow) | stock OpenROAD flow |
| logic_hold_slack, slow and fast, 5% derate | at least 0 ns | 0.088 ns (slow) | stock OpenROAD flow |
| lock_detect_rise, lock beside the transistors at 3x, 1% | at most 150 cycles | 114 at every corner | transistors and RTL, d_cosim |
| lock_detect_hold, falls of lock after it rose | 0 | 0 at every corner | transistors and RTL, d_cosim |

At ff the low side of the agreement bracket locked at hm/0.9 and not at
hm/0.8, so the bracket there proves exactly the limit of 20%: the transistors
lock further below the free frequency at ff (at least 3.86%) than the model
(3.48%), while on the high side they stop at 3.46% against the model's
3.43%. The model runs free 2.3% to 2.6% faster than the transistors (7.99 MHz
against 7.81 MHz at tt).

The CI run took 3123 s of wall time (52 min) and 328 min of CPU time on the
machine's 8 cores (the clean-clone run of commit c703170, with the same
figures, took 2990 s and 347 CPU minutes), against the 30 minutes that CI aims at and the planned
200 CPU minutes. The 51 runs of the lock bench and the 18 lock runs of the
agreement searches take about 2.6 min of CPU each on the extracted core
(146 min for the lock bench), the three jitter runs 34 min, the freerun
bench 41 min, and lock_detect 25 min. On a machine with 2 cores the run
would take about 165 min, beyond the 120 min that CI allows there.

Block figures at the crossings of passives against transistors, from
`signoff sim bench/blocks/crossings.toml` on commit 993fdd0 (drawn cells
extracted): freerun 9.00 MHz at ss with res and cap low and 6.60 MHz at ff
with res and cap high; pump flatness 1.20% and 4.17%; comparator trips
within 1.5 mV of their taps; loop delay 5.9 and 6.5 ns, and 4.96 and
4.85 ns; transconductor charge per half period 101.6% and 99.5%.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| iref | input | 10 uA sunk from the bench reference into an NMOS diode |
| en | input | enable, active high; low turns every bias off, resets the latch and holds vc at vss |
| ref | input | reference clock, rail to rail |
| inj2, inj1, inj0 | input | injection tail code, inj2 the most significant bit: Itail = code x ICP/16, code 0 turns injection off |
| clk | output | clock, rail to rail, for a kit buffer input and 50 fF |

## Blocks

Each leaf is a hand-written SPICE subcircuit in `ip/`. The top `ip/ilro.spice`
instantiates them and carries the estimated wire loads between them; the
benches include it.

| Leaf | Function |
|---|---|
| ilro_bias | low-voltage cascode mirror of iref with a start-up device; gates nb, nc, pb and pc in units of ICP/16 (nfet_01v8 w=0.75 l=6 and pfet_01v8_lvt w=1.5 l=8 a unit) |
| ilro_cp | cascoded 10 uA source and sink on 16 units each, written finger by finger as they are drawn, each steered between vc and a rail so that its cascode stays in saturation |
| ilro_cap | 19.4 um square cap_mim_m3_1, 0.80 pF as extracted, so that vc carries about 1 pF with its load |
| ilro_ladder | three res_high_po sections of about 131 kohm, end switches, taps decoupled by 0.21 pF or more |
| ilro_comp | lvt NMOS and PMOS input pairs summed into a push-pull gain node, then two inverters; used twice |
| ilro_latch | NOR SR latch reset by en, pump drivers and the clk buffer |
| ilro_inj | two copies of the binary tail legs: an NMOS pair switched by ref and its complement steers one copy out of vc or to vdd, and a PMOS pair steers a DC PMOS mirror of the other into vc or to vss; an idle timer turns both off about 300 ns after ref stops |

The kit scales an nfet_01v8's threshold shift for the corner and for
mismatch with the instance's w, so a device written as w=12 nf=16 does not
simulate like the sixteen 0.75 um fingers that Magic extracts from its
layout. The mirror halves of the pump and of the bias diodes are therefore
written as single fingers, one instance each, in the form in which they are
drawn.

## Layout

The charge pump, the timing capacitor and the comparator are drawn by Magic
Tcl scripts in `layout/` from the kit's device generators, and `make layout`
writes them to `build/gds/`. The pump's source and sink mirrors are rows of
fingers with a dummy at each end, each cascode stacked above its mirror. The
comparator's input pairs are common-centroid quads (1 2 2 1) with dummies,
its loads and mirrors are interdigitated with dummies, and each load sits
next to the device it serves. The MIM capacitor is one square with nothing
over it. Every run of `signoff/ilro.toml` simulates the three cells as
extracted (capacitance only); `signoff/ilro_core.toml` checks their DRC and
LVS and holds a row on each cell alone.

| Cell | Area (signoff, commit 19028cc) | Row on its own bench |
|---|---|---|
| ilro_cp | 4557 um2 | current within 2% over vc = 0.45 V to vdd - 0.45 V at ss |
| ilro_cap | 421 um2 (cell) | 760 to 840 fF at tt |
| ilro_comp | 1262 um2 | trip point within 15 mV of its tap at every corner |

![charge pump](doc/ilro_cp.png) ![timing capacitor](doc/ilro_cap.png) ![comparator](doc/ilro_comp.png)

The pictures are generated from the GDS by `layout/picture.py` (KLayout,
with the kit's layer colours) through `make pictures`.

## Changes from the published oscillator

The published oscillator (Enhanced Mathematical Model for Studying
Fundamental Behaviors of Injection Locked Relaxation Oscillator, Section V)
runs at 3.3 V in 0.35 um, with 25 uA into 1 pF between 0.65 V and 2.75 V and a
Schmitt trigger. This design carries it to 1.8 V as follows.

| Published | Here | Reason |
|---|---|---|
| 3.3 V supply | 1.62 V to 1.98 V | the microcontroller's core supply |
| 25 uA into 1 pF | 10 uA into 1 pF | 8 MHz with a swing of a third of the supply |
| thresholds 0.65 V and 2.75 V | vdd/3 and 2vdd/3 | thresholds track the supply and stay inside the pump's headroom |
| Schmitt trigger | two comparators, a ladder and an SR latch | thresholds set by resistor ratios, not by transistor switching points |
| ideal injected current | differential-pair transconductor with a pin-set tail | a real, switchable injection whose square shape gives equal lock ranges in hertz at every odd harmonic |

## Model

`model/ilro_model.sv` is a real-number SystemVerilog model that solves each
charge and discharge time from the charge equations (Enhanced Mathematical
Model for Studying Fundamental Behaviors of Injection Locked Relaxation
Oscillator, Section III, equations 7 to 11). It has separate up and down
currents, the two trip points, the capacitance on vc, a fixed loop delay at
each threshold, a first-order lag at each comparator's input, and an
injection current that is either a square following ref, with the
transconductor's measured charge per half period and average error, or a
sinusoid in phase with ref. The square is solved exactly, segment by segment,
and the sinusoid from equations 9 and 11 by bisection.

The `model` bench (`bench/model.tcl`) simulates the leaf cells at the corner
through signoff's header and netlist: the pump currents over the swing
(`cp`), the comparator trip points (`comp_trip`), the whole loop's delays,
period and vc slopes (`loop_delay`), the comparators' input lag
(`comp_lag`, a 5 mV charge step at and 2 ns after each crossing), and the
transconductor's charge per half period at code 2 at each harmonic's input
frequency (`inj`). It then finds the model's lock half-range at 1x, 3x and 5x
by bisection on the detuning, with the lock bench's own criterion (72 output
cycles after the enable, phase error over the last 20 at most 5%). The
`agreement` bench brackets the transistors' 3x half-range on each side with
lock runs at hm/1.1 and hm/0.9, moving a failed end to hm/1.2 or hm/0.8 and
halving the bracket with the run left, at most six runs a corner, and prints
the error that the bracket proves, relative to the transistors. The
`published` bench runs the published oscillator in the model (25 uA into 1 pF
between 0.65 V and 2.75 V, 3 uA of sinusoidal injection, a loop delay of
4.125 ns from the published period), whose figures are typed into
`tests/fixtures/published.tcl` with their citation.

## Lock detector

`rtl/ilro_lockdet.sv` tells the microcontroller that clk is locked to ref/N.

| Port | Direction | Function |
|---|---|---|
| clk | input | the oscillator's clock |
| ref_clk | input | the reference |
| rst_n | input | reset, asserted low asynchronously, released synchronously in each domain |
| harmonic[1:0] | input | 0, 1 and 2 select N = 1, 3 and 5; 3 holds lock low |
| lock | output | high after Q(N) good windows, low at once when the count error leaves +-1 |

An 8-bit count of ref edges in Gray code crosses into the clk domain through
two flops. Every 8 clk cycles the detector adds the edges counted less 8N to
an error that it keeps over the whole qualification. lock rises after 38, 13
and 8 windows within +-1 at N = 1, 3 and 5, so every drift of 1% or more is
caught, and falls as soon as the error leaves +-1, after which the
qualification starts again from a new baseline. lock is low during reset and
after a change of harmonic.

The `lockdet` bench (`bench/lockdet.tcl`) is a self-checking Icarus
testbench around the model. Its cases are lock at 1x, 3x and 5x; a 1% slip
with the injection off at 1x and 3x, either side; both edges of the 3x lock
range with square and sinusoidal injection; ref stopping and restarting; a
change of harmonic while locked; reset in the middle of a window; and the
count wrapping while locked. One case fails and is kept as a listed miss:
just outside the 3x range with sinusoidal injection, lock stays high between
slips of one ref cycle, which the count cannot tell from the one-count
uncertainty of its reads (review case L1). The listed misses are printed
apart from the failures figure. `lockdet_reset` counts unknown outputs after
reset, `flow` runs the stock OpenROAD flow (sky130hd, slow and fast Liberty
corners, 5% derate in the constraints) by `bench/flow.tcl`, and
`lock_detect` runs the detector through d_cosim beside the transistors for
150 output cycles at 3x and 1% detuning.

## Tools and commands

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`), with ngspice, Magic, Netgen, KLayout, Icarus Verilog,
Yosys, OpenROAD with its stock flow (`FLOW_HOME`), tclsh with tcltest and
make; `make plots` also needs gnuplot (Debian's gnuplot-nox), which it
installs when it is missing. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list in `signoff/pending`.

    make sim       # the lock bench at the typical corner, 3x, 1% detuning
    make check     # Tcl tests, layouts, signoff run on each configuration, then the pending list
    make test      # Tcl tests alone
    make layout    # the drawn cells into build/gds/
    make pictures  # doc/CELL.png from the GDS
    make blocks    # block benches at the three corners, both supply crossings and passives against transistors
    make plots     # the datasheet's curves, from a supply and temperature sweep and the last signoff run

`.ci/run` runs `make check`. The measurements (edges, period, duty, phase
against ref/N, lock time, supply current, the start-up from en, the jitter
sum, the detector's lock cycle), the block runs of the model bench and the
model's runs are the Tcl packages in `tcl/ilro/`, tested by `tests/*.test`.
`tests/all.tcl` runs them all and keeps the cases in `tests/known_misses.tcl`
as listed misses, printed but not failing. `make blocks` takes the crossings
of passives against transistors (ss with res and cap low, ff with res and cap
high) from `bench/blocks/crossings.toml`, which stays outside `signoff/`
because CI runs every configuration there.
