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

Every figure below is from the schematic (transistors with junction areas and
estimated wire loads, no layout yet), made by `make check` in a clean clone of
commit 1b93808 on 2026-12-24 (`signoff run signoff/ilro.toml`, verdict
SIGNOFF OPEN). Corners: tt_027C_1v80, ss_n40C_1v62 (res and cap high) and
ff_105C_1v98 (res and cap low).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| main_tt, main_corners: phase error at 3x, 1% detuning | at most 5% | 0.045% | 0.015% | 0.0003% |
| free_running_freq | 6 to 10 MHz | 7.73 MHz | 7.46 MHz | 8.00 MHz |
| free_running_slow_crossing (ss, 1.98 V) | 6 to 10 MHz | | 6.38 MHz | |
| free_running_fast_crossing (ff, 1.62 V) | 6 to 10 MHz | | | 9.52 MHz |
| lock_fundamental, +-8% | at most 5% | worst 0.097% over the three corners | | |
| lock_third, +-2.5% | at most 5% | worst 0.066% over the three corners | | |
| lock_fifth, +-1.5% (stretch) | at most 5% | worst 0.081% over the three corners | | |
| lock_time_third, +-1.5% | at most 50 cycles | 7 | 8 | 6 |
| duty_locked, 8 mismatch samples a corner | 45% to 55% | 49.2% to 50.0% | 48.9% to 49.9% | 49.2% to 49.8% |
| period_jitter, estimate from .noise | at most 200 ps | 159 ps | 183 ps | 163 ps |
| supply_current, locked at 3x | at most 160 uA | 92.6 uA | | |
| startup | at most 1000 ns | 293 ns | 343 ns | 277 ns |
| free_running_ref_stopped, codes 2 and 7 | 6 to 10 MHz | 7.46 to 8.00 MHz over the corners | | |
| duty_ref_stopped, codes 2 and 7 | 45% to 55% | 49.7% to 49.8% over the corners | | |

The rows of the model and of the lock detector are not measured yet; they
stand in `signoff/pending`.

Block figures from `make blocks` on commit 1b93808 (schematic), and the
transconductor at 40 MHz from `signoff sim signoff/ilro.toml inj --at fref=40e6`
on the same commit:

| Figure | tt | ss | ff | ss, 1.98 V | ff, 1.62 V |
|---|---|---|---|---|---|
| pump source, vc at vdd/2 | 10.08 uA | 10.04 uA | 10.24 uA | 10.07 uA | 10.20 uA |
| pump sink, vc at vdd/2 | 10.06 uA | 10.04 uA | 10.07 uA | 10.07 uA | 10.05 uA |
| comp_hi trip minus tap | -0.65 mV | -0.10 mV | -1.12 mV | 0.93 mV | -2.77 mV |
| comp_lo trip minus tap | 0.40 mV | -0.40 mV | 1.16 mV | -1.28 mV | 3.29 mV |
| loop delay at vhi, at vlo | 2.65, 3.02 ns | 3.34, 4.30 ns | 2.55, 2.58 ns | 2.85, 3.15 ns | 2.46, 2.80 ns |
| injection charge per half period at 5x | 98.1% | 93.1% | 108.7% | | |
| injection average current, 50% ref at 8 MHz | -0.002 uA | -0.007 uA | -0.001 uA | | |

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
