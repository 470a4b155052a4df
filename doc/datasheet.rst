ILRO, 8 MHz injection-locked relaxation oscillator
==================================================

Description
-----------

The ILRO is the internal clock of a SKY130 microcontroller. It runs free at
8 MHz, untrimmed, and locks to a reference clock at its fundamental, or at
three or five times its frequency as a divider. A cascoded charge pump
charges and discharges a MIM capacitor (about 1 pF on vc with its loads)
with 10 uA between one third and two thirds of the supply. Two
rail-to-rail-input comparators compare vc with the taps of a res_high_po
ladder and set or reset an SR latch, whose output steers the pump and is the
clock. A transconductor switched by the reference adds a square current of
plus or minus Itail to vc, with Itail = code x ICP/16 set from three pins.
Odd-harmonic injection locking pulls the oscillator onto ref/N, and even
harmonics give no lock. A lock detector in synthesised logic tells the
microcontroller that clk is locked to ref/N.

Every figure below names its source and comes from one run, the clean-clone
CI run of commit 19028cc on 2026-12-24 (``.ci/run``, that is ``make check``,
with ``signoff run signoff/ilro.toml``), unless it says otherwise. In that
run the charge pump, the timing capacitor and the comparators are simulated
as extracted from their layouts (capacitance only), and the bias, ladder,
latch and transconductor as schematics with junction areas and estimated
wire loads. "Extracted" below means that circuit. Model figures run the
real-number model on block figures simulated the same way at the same
corner.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - iref
     - input
     - 10 uA sunk from the reference into an NMOS diode
   * - en
     - input
     - enable, active high; low turns every bias off, resets the latch and
       holds vc at vss
   * - ref
     - input
     - reference clock, rail to rail
   * - inj2, inj1, inj0
     - input
     - injection code, inj2 the most significant bit; Itail = code x ICP/16,
       code 0 turns the injection off
   * - clk
     - output
     - clock, rail to rail, for a kit buffer input and 50 fF

The lock detector (rtl/ilro_lockdet.sv) has the ports clk, ref_clk, rst_n,
harmonic[1:0] (0, 1 and 2 select N = 1, 3 and 5) and lock.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 105 C
   * - Reference current
     - 10 uA
   * - Reference clock
     - N x f x (1 + d) with N = 1, 3 or 5, rail to rail
   * - Injection code
     - 2 for every figure below (Itail = ICP/8)
   * - Load on clk
     - one kit buffer input and 50 fF

The corners are tt at 27 C and 1.80 V, ss at -40 C and 1.62 V, and ff at
105 C and 1.98 V, each with typical resistors and capacitors. The slow and
fast crossings are ss at -40 C and 1.98 V and ff at 105 C and 1.62 V. Every
figure is untrimmed.

Electrical characteristics
--------------------------

Limits are the specification's. Typical is tt; minimum and maximum are over
tt, ss and ff, with every mismatch sample where the row has them.

.. list-table::
   :header-rows: 1
   :widths: 30 20 9 9 9 12 11

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Free-running frequency
     - en high, code 0
     - 7.55 MHz
     - 7.81 MHz
     - 7.97 MHz
     - 6 to 10 MHz
     - extracted
   * - Free-running frequency, slow crossing
     - ss, -40 C, 1.98 V, 16 samples, mean - 3 sigma
     - 6.34 MHz
     -
     -
     - at least 6 MHz
     - extracted
   * - Free-running frequency, fast crossing
     - ff, 105 C, 1.62 V, 16 samples, mean + 3 sigma
     -
     -
     - 9.71 MHz
     - at most 10 MHz
     - extracted
   * - Frequency spread, sigma over mean
     - tt, 16 samples
     -
     - 0.0140
     -
     - at most 0.015
     - extracted
   * - Phase error, locked at 1x
     - detuned +-8%, code 2
     - 0.005%
     - 0.009% to 0.013%
     - 0.029%
     - at most 5%
     - extracted
   * - Phase error, locked at 3x
     - detuned +-2.5%, code 2
     - 0.003%
     - 0.003% to 0.016%
     - 0.027%
     - at most 5%
     - extracted
   * - Phase error, locked at 5x (stretch)
     - detuned +-1.5%, code 2
     - 0.00001%
     - 0.015% to 0.018%
     - 0.018%
     - at most 5%
     - extracted
   * - Lock time at 3x
     - detuned +-1.5%, from the injection enable
     - 1 cycle
     - 1 to 3 cycles
     - 7 cycles
     - at most 50 cycles
     - extracted
   * - Locked duty cycle
     - 3x, 1%, 8 mismatch samples a corner
     - 49.65%
     - 49.87% to 50.78%
     - 50.92%
     - 45% to 55%
     - extracted
   * - Period jitter, rms
     - free running, estimate from .noise
     - 106.7 ps
     - 106.7 ps
     - 115.1 ps
     - at most 200 ps
     - extracted
   * - Supply current
     - tt, locked at 3x, code 2, bench reference excluded
     -
     - 94.1 uA
     -
     - at most 160 uA
     - extracted
   * - Supply current, disabled
     - en low, from a transient
     - 0.028 uA (ss)
     - 0.084 uA
     - 1.32 uA (ff)
     - at most 5 uA
     - extracted
   * - Start-up from the supply ramp
     - en high, to the first period within 10%
     - 585 ns (ff)
     - 605 ns
     - 682 ns (ss)
     - at most 1000 ns
     - extracted
   * - Start-up from en
     - supply up, en low 1.1 us before
     - 554 ns (ff)
     - 704 ns
     - 704 ns (tt)
     - at most 1000 ns
     - extracted
   * - Frequency, ref stopped high or low
     - code 2 and 7, ref stops after 1 us
     - 7.55 MHz
     - 7.81 MHz
     - 7.97 MHz
     - 6 to 10 MHz
     - extracted
   * - Duty cycle, ref stopped high or low
     - code 2 and 7
     - 49.98%
     - 50.20%
     - 50.33%
     - 45% to 55%
     - extracted
   * - Lock half-range at 3x
     - code 2, either side
     - 3.28% (ss)
     - 3.32%
     - 3.43% (ff)
     - at least 2.5%
     - model
   * - Model against transistors, 3x half-range
     - error that the bracket proves
     -
     - 10%
     - 20% (ff)
     - at most 20%
     - model and extracted
   * - Lock detector, lock rises
     - 3x, 1%, cycles after the enable, d_cosim
     - 114
     - 114
     - 114
     - at most 150
     - extracted and RTL
   * - Lock detector, falls after rising
     - same run
     - 0
     - 0
     - 0
     - 0
     - extracted and RTL
   * - Lock detector, worst setup slack
     - sky130hd slow and fast Liberty, 5% derate
     - 15.05 ns
     -
     -
     - at least 0
     - stock OpenROAD flow
   * - Lock detector, worst hold slack
     - same
     - 0.088 ns
     -
     -
     - at least 0
     - stock OpenROAD flow
   * - Lock detector, route violations
     - stock flow
     -
     - 0
     -
     - 0
     - stock OpenROAD flow

The lock detector's self-checking bench around the model reports 0
failures, and one listed miss (below). After reset, Icarus shows no unknown
on its output. The published oscillator in the model runs free at
5.420 MHz and locks at 16.2 MHz and 27 MHz with 3 uA of sinusoidal injection
(phase errors 1.1e-6%), does not lock at twice its frequency plus 1% (phase
error 19.2%), and its half-ranges at 1x, 3x and 5x (419.1 kHz, 419.5 kHz and
445.6 kHz) spread by 6.2%.

Lock range
----------

The published analysis gives the lock half-range of a sinusoidal injected
current of amplitude Iin as

    |delta omega| <= 4 Iin / (Tnat ICP)   (rad/s)

(Enhanced Mathematical Model for Studying Fundamental Behaviors of Injection
Locked Relaxation Oscillator, Section IV, equation 24), which is
2 alpha / (pi Tnat) in hertz with alpha = Iin/ICP, at every odd harmonic. The
transconductor is switched rail to rail, so its current is a square of
plus or minus Itail. A square adds at most Itail x Tin/2 of net charge to each
half period, so its half-range is

    |delta f| <= alpha / Tnat   (Hz)

at the input, equal at every odd harmonic, which is alpha/N of the input
frequency. At code 2 (alpha = 1/8) that is 12.5%, 4.17% and 2.5% at 1x, 3x
and 5x for an ideal square with no loop delay.

The model's half-ranges at code 2, from the same run, are below in percent
of the input frequency (the smaller side) and in hertz at the input. The
transistors' 3x brackets are from the agreement bench's lock runs: each side
locked at the lower figure and did not lock at the upper one.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1x, model
     - 3x, model
     - 5x, model
     - 3x, transistors, high side
     - 3x, transistors, low side
   * - tt
     - 11.55% (0.92 MHz)
     - 3.32% (0.79 MHz)
     - 1.68% (0.67 MHz)
     - 3.35% to 3.68%
     - 3.46% to 3.81%
   * - ss
     - 11.59% (0.89 MHz)
     - 3.28% (0.75 MHz)
     - 1.64% (0.63 MHz)
     - 3.32% to 3.65%
     - 3.37% to 3.70%
   * - ff
     - 11.45% (0.94 MHz)
     - 3.43% (0.84 MHz)
     - 1.76% (0.72 MHz)
     - 3.12% to 3.46%
     - 3.86% to 4.35%

The half-ranges fall below alpha/Tnat, and more so at the higher harmonics,
because about 5 ns of the loop follows each threshold crossing. Of it, about
2.9 ns is a lag at the comparator's input: a 5 mV charge step at the
crossing moves the comparator's decision by 67% of the step's own time, and
the same step 2 ns later by 28% (comp_lag bench). Charge that arrives near a
crossing therefore moves the period only in part, and at 3x and 5x a larger
share of each input half period falls there. In probe runs of the lock deck at tt outside CI, with an ideal square of the
same amplitude into vc in place of the transconductor, the transistors
locked at 3.42% and not at 3.73% as well, so the loss lies in the loop and
not in the transconductor.

Start-up and disable
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up from the supply ramp
     - Start-up from en
     - Supply current, en low
   * - tt, 27 C, 1.80 V
     - 605 ns
     - 704 ns
     - 0.084 uA
   * - ss, -40 C, 1.62 V
     - 682 ns
     - 608 ns
     - 0.028 uA
   * - ff, 105 C, 1.98 V
     - 585 ns
     - 554 ns
     - 1.32 uA

Start-up runs from the end of a 100 ns supply ramp with en high, or from en
rising through its 10 kohm after 1.1 us low with the supply up, to the end of
the first output period within 10% of the settled period (extracted). With
en low every bias is off, the latch is reset and vc is held at vss, so the IP
draws only leakage, which is largest at ff and 105 C.

No block of the ILRO contains a feedback amplifier: the comparators run open
loop and the bias mirror has no amplifier in its loop. No stability row
therefore applies. The bias mirror has a zero-current state, and its start-up
device brings it up from a supply ramp with en high (row ``startup``) and
from en rising with the supply up (row ``startup_en``).

Curves
------

The curves are made by ``make plots`` (``doc/plots.tcl``, gnuplot) from the
runs named with each. The pictures of the drawn cells are made by
``make pictures`` (``layout/picture.py``, KLayout) from the GDS of the same
commit.

``doc/frequency.png``: free-running frequency at tt against supply at -40 C,
27 C and 105 C (``signoff sim bench/blocks/crossings.toml freerun`` with
``--at vdd=1.62,1.8,1.98 --at temp=-40,27,105``, by ``make plots`` on the
circuit of commit 19028cc, extracted).
The frequency falls with the supply, because the swing is a third of the
supply while the pump current is fixed.

.. image:: frequency.png

``doc/half_range.png``: the model's lock half-range at tt against injection
code at 1x, 3x and 5x, with the transistors' 3x brackets at code 2 from the
agreement bench (CI run of commit 19028cc). The model at codes other than 2
uses the transconductor's charge per half period measured at code 2.

.. image:: half_range.png

``doc/lock_transient.png``: phase of clk against ref/3 after the injection
enable at tt, 3x and 1% detuning, with the lock detector's output, from the
lock_detect bench (d_cosim, CI run of commit 19028cc, extracted). The phase
settles within about 20 cycles, and lock rises at cycle 114, after the
detector's 13 windows of qualification.

.. image:: lock_transient.png

The drawn cells: ``doc/ilro_cp.png`` (charge pump), ``doc/ilro_cap.png``
(timing capacitor) and ``doc/ilro_comp.png`` (comparator).

.. image:: ilro_cp.png
.. image:: ilro_cap.png
.. image:: ilro_comp.png

Changes from the published oscillator
-------------------------------------

The published oscillator (Enhanced Mathematical Model for Studying
Fundamental Behaviors of Injection Locked Relaxation Oscillator, Section V)
is a charge-pump, capacitor and Schmitt-trigger oscillator in a 0.35 um
process at 3.3 V, with 25 uA into 1 pF between 0.65 V and 2.75 V, running at
5.42 MHz.

.. list-table::
   :header-rows: 1

   * - Published
     - ILRO
     - Reason
   * - 3.3 V supply
     - 1.62 V to 1.98 V
     - the microcontroller's core supply
   * - 25 uA into 1 pF
     - 10 uA into about 1 pF on vc
     - 8 MHz with a swing of a third of the supply, inside the pump's
       headroom at 1.62 V
   * - thresholds 0.65 V and 2.75 V
     - vdd/3 and 2 vdd/3 from a res_high_po ladder
     - thresholds track the supply, so the frequency moves only with the
       ratio of the supply to the pump current
   * - Schmitt trigger
     - two rail-to-rail comparators and an SR latch
     - thresholds set by resistor ratios rather than by transistor switching
       points, which would move with process and temperature
   * - ideal injected current, sinusoidal
     - transconductor with a pin-set tail, switched by the reference
     - a real, switchable injection; its square shape gives a wider lock
       range than a sinusoid of the same amplitude
   * - no loop delay in the analysis
     - about 5 ns of loop delay, of which about 2.9 ns is a lag at each
       comparator's input
     - the model carries both, because the lag narrows the lock range by
       about a fifth against a pure delay

Known limits
------------

The following stand open in ``signoff/pending`` with their figures.

- The comparator's trip sigma (5.7 mV and 11.6 mV at tt) is above the plan's
  4 mV. The frequency rows under mismatch hold it.
- The drawn comparator takes 5.1 ns where its schematic takes 2.9 ns, so the
  whole loop exceeds its 3.0 ns budget. The timing capacitor is sized on the
  extracted loop.
- The comparator draws 29.5 uA at tt and 33.5 uA at ff against a budget of
  30 uA. The supply current row is met.
- The extracted pump's source is 1.6% above 10 uA at ff.
- Every DC point through the bias mirror falls back to gmin stepping at ss
  and ff.
- The CI run exceeds its 30 minutes (52 min on 8 cores, 328 CPU minutes).

The lock detector cannot tell a single slip of one ref cycle at 3x or 5x from
the one-count uncertainty of its reads. Just outside the 3x lock range with
sinusoidal injection, lock stays high between slips that come about every
240 cycles. With the square injection of the transconductor the slips there
come every 31 cycles and lock never rises. Every drift of 1% or more is
caught.
