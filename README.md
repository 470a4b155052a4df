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

Every figure below is from `signoff run signoff/ilro.toml` on commit 993fdd0
(2026-12-24, verdict SIGNOFF OPEN with only the model and logic rows open),
with the charge pump, the timing capacitor and the comparators simulated as
extracted from their layouts (capacitance only) and the other leaves as
schematics with junction areas and estimated wire loads. The column "first
landing" is the schematic of commit 1b93808, before the mirrors were
resized and the core was drawn.

| Row | Limit | Extracted core, worst over tt, ss, ff | First landing, schematic |
|---|---|---|---|
| main_tt, main_corners: phase error at 3x, 1% detuning | at most 5% | 0.031% (ss) | 0.045% |
| free_running_freq | 6 to 10 MHz | 7.55 to 7.97 MHz | 7.46 to 8.00 MHz |
| free_running_slow_crossing, mean - 3 sigma of 16 samples | at least 6 MHz | 6.34 MHz | 6.38 MHz, nominal |
| free_running_fast_crossing, mean + 3 sigma of 16 samples | at most 10 MHz | 9.71 MHz | 9.52 MHz, nominal |
| free_running_spread, sigma over mean, 16 samples at tt | at most 0.015 | 0.0140 | 0.026 (8 samples) |
| lock_fundamental, +-8% | at most 5% | 0.029% | 0.097% |
| lock_third, +-2.5% | at most 5% | 0.027% | 0.066% |
| lock_fifth, +-1.5% (stretch) | at most 5% | 0.018% | 0.081% |
| lock_time_third, +-1.5% | at most 50 cycles | 7 | 8 |
| duty_locked, 8 mismatch samples a corner | 45% to 55% | 49.65% to 50.92% | 48.9% to 50.0% |
| period_jitter, estimate from .noise | at most 200 ps | 106.7 to 115.1 ps | 159 to 183 ps |
| supply_current, locked at 3x | at most 160 uA | 94.1 uA | 92.6 uA |
| startup | at most 1000 ns | 584.7 to 681.6 ns | 277 to 343 ns |
| startup_en, en low 1.1 us, then raised | at most 1000 ns | 554.3 to 704.4 ns | |
| supply_current_disabled, en low | at most 5 uA | 0.028 to 1.32 uA (worst at ff) | |
| free_running_ref_stopped, codes 2 and 7 | 6 to 10 MHz | 7.55 to 7.97 MHz | 7.46 to 8.00 MHz |
| duty_ref_stopped, codes 2 and 7 | 45% to 55% | 49.98% to 50.33% | 49.7% to 49.8% |

The rows of the model and of the lock detector are not measured yet; they
stand in `signoff/pending` with the block budgets that the drawn core still
misses. Block figures at the crossings of passives against transistors,
from `signoff sim bench/blocks/crossings.toml` on commit 993fdd0 (drawn cells
extracted): freerun 9.00 MHz at ss with res and cap low and 6.60 MHz at ff
with res and cap high; pump flatness 1.20% and 4.17%; comparator trips
within 1.5 mV of their taps; loop delay 5.9 and 6.5 ns, and 4.96 and
4.85 ns; transconductor charge per half period 101.6% and 99.5%. The
whole CI run's wall and CPU time on this commit were not recorded in this
session.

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

| Cell | Area | Row on its own bench |
|---|---|---|
| ilro_cp | 3689 um2 | current within 2% over vc = 0.45 V to vdd - 0.45 V at ss |
| ilro_cap | 376 um2 (MIM) | 760 to 840 fF at tt |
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

## Tools and commands

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`), with ngspice, Magic, Netgen, KLayout, tclsh with tcltest,
and make. Only a last line of SIGNOFF PASS from `signoff run` is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list in
`signoff/pending`.

    make sim       # the lock bench at the typical corner, 3x, 1% detuning
    make check     # Tcl tests, layouts, signoff run on each configuration, then the pending list
    make test      # Tcl tests of the measurement package alone
    make layout    # the drawn cells into build/gds/
    make pictures  # doc/CELL.png from the GDS
    make blocks    # block benches at the three corners, both supply crossings and passives against transistors

`.ci/run` runs `make check`. The measurements (edges, period, duty, phase
against ref/N, lock time, supply current, the start-up from en, the jitter
sum) are the Tcl package in `tcl/ilro/`, tested by `tests/measure.test`.
`make blocks` takes the crossings of passives against transistors (ss with
res and cap low, ff with res and cap high) from `bench/blocks/crossings.toml`,
which stays outside `signoff/` because CI runs every configuration there.

## Not built yet

The real-number SystemVerilog model, the lock detector and its flow, and the
planted faults that come with them (one in a circuit that moves a figure of
the model, one in the logic) are not built. Their rows stand in
`signoff/pending`. The lock detector must accumulate its count error from the
first good window without restarting it, drop lock as soon as the total
leaves plus or minus one count, and raise lock only after several hundred
cycles inside, so that a 1% slip with the injection off never reads as lock.
