ILRO, 8 MHz injection-locked relaxation oscillator
==================================================

Description
-----------

The ILRO is the internal clock of a SKY130 microcontroller. It runs free at
8 MHz, untrimmed, and locks to a reference clock at its fundamental, or at
three or five times its frequency as a divider. A cascoded charge pump
charges and discharges the timing node vc, a MIM capacitor of 0.80 pF that
carries about 1 pF with its loads, with 10 uA between one third and two
thirds of the supply. Two rail-to-rail-input comparators compare vc with the
taps of a res_high_po ladder and set or reset an SR latch, whose output
steers the pump and is the clock. A transconductor switched by the reference
adds a square current of plus or minus Itail to vc, with Itail = code x
ICP/16 set from three pins. Odd-harmonic injection locking pulls the
oscillator onto ref/N, and even harmonics give no lock. A lock detector in
synthesised logic tells the microcontroller that clk is frequency-locked to
ref/N.

The charge pump, the timing capacitor and the comparators are simulated as
extracted from their layouts (capacitance only), and the bias, ladder, latch
and transconductor as schematics with junction areas and estimated wire
loads. "Extracted" below means that circuit. Model figures run the
real-number model on block figures simulated the same way at the same
corner. The tables marked as generated come from the sign-off run of this
tree, and every other figure names the run that made it.

Features
--------

- 8 MHz free-running, untrimmed, 6 to 10 MHz over process, 1.62 V to 1.98 V
  and -40 C to 105 C, with mismatch
- injection locking at 1x, 3x and 5x of the output (divide by 1, 3 or 5),
  with a lock half-range of about 3.3% of the input at 3x and code 2
- injection strength from three pins, in steps of ICP/16, off at code 0
- injection off by itself when the reference stops
- locked duty cycle within 45% to 55%, period jitter about 110 ps rms
- enable pin with leakage-only current while disabled with ref stopped
- about 94 uA from the supply, locked
- lock detector in synthesised logic for sky130_fd_sc_hd, with N from two
  pins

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

The lock detector (rtl/ilro_lockdet.sv) has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the oscillator's clock
   * - ref_clk
     - input
     - the reference
   * - rst_n
     - input
     - reset, asserted low asynchronously and released synchronously in
       each domain; it must follow en, because with en low clk stops and
       lock would hold its last value
   * - harmonic[1:0]
     - input
     - 0, 1 and 2 select N = 1, 3 and 5; 3 holds lock low
   * - lock
     - output
     - high after Q(N) good windows, low at the end of the first window in
       which the count error leaves +-1

Absolute maximum ratings
------------------------

The IP contains only the kit's 1.8 V devices (nfet_01v8, pfet_01v8 and their
lvt variants, res_high_po and cap_mim_m3_1), so its absolute maximum ratings
are the kit's for those devices. No figure of this datasheet was simulated
outside the operating conditions below. Every pin is internal and has no
clamp or ESD structure, so each must stay between vss and vdd.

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
     - 10 uA; the frequency is close to proportional to it
   * - Reference clock
     - N x f x (1 + d) with N = 1, 3 or 5, rail to rail
   * - Injection code
     - 2 for every figure below (Itail = ICP/8)
   * - Load on clk
     - one kit buffer input and 50 fF

The corners are tt at 27 C and 1.80 V with typical resistors and
capacitors, ss at -40 C and 1.62 V with resistors and capacitors high, and
ff at 105 C and 1.98 V with resistors and capacitors low. The slow and fast
crossings are ss at -40 C and 1.98 V and ff at 105 C and 1.62 V. Every
figure is untrimmed.

Electrical characteristics
--------------------------

Limits are the specification's, and the project's own rows follow them.
Typical is tt; minimum and maximum are over tt, ss and ff, with every
mismatch sample where the row has them. A row with a statistic gives the
statistic in place of the minimum.

.. generated by doc/results.tcl: characteristics

Generated by ``doc/results.tcl`` from the sign-off run of this tree (``build/signoff/ilro`` and ``build/signoff/ilro_core``); ``make check`` writes it again after its runs and fails where it differs.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 16 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Locks at 3x, input detuned 1%, typical corner (main_tt)
     - 0.0130 %
     - 0.0130 %
     - 0.0130 %
     - at most 5 %
     - transistors, drawn core extracted
   * - Locks at 3x, input detuned 1%, every corner (main_corners)
     - 0.00922 %
     - 0.0130 %
     - 0.0171 %
     - at most 5 %
     - transistors, drawn core extracted
   * - Free-running frequency, 8 MHz +-25%, untrimmed (free_running_freq)
     - 7.55 MHz
     - 7.81 MHz
     - 7.97 MHz
     - at least 6, at most 10 MHz
     - transistors, drawn core extracted
   * - Lock at the fundamental, input detuned +-8% (lock_fundamental)
     - 0.00707 %
     - 0.00707 to 0.0315 %
     - 0.0315 %
     - at most 5 %
     - transistors, drawn core extracted
   * - Lock at 3x (divide-by-3), input detuned +-2.5% (lock_third)
     - 0.00302 %
     - 0.00302 to 0.0194 %
     - 0.0346 %
     - at most 5 %
     - transistors, drawn core extracted
   * - Lock at 5x (divide-by-5), input detuned +-1.5% (stretch) (lock_fifth)
     - 0.00347 %
     - 0.00792 to 0.0160 %
     - 0.0160 %
     - at most 5 %
     - transistors, drawn core extracted
   * - Lock time from free-running at 3x, 1.5% detuning (lock_time_third)
     - 1 cycles
     - 1 to 3 cycles
     - 3 cycles
     - at most 50 cycles
     - transistors, drawn core extracted
   * - Locked duty cycle at 3x, input detuned 1%, under mismatch (duty_locked)
     - 49.7 %
     -
     - 50.9 %
     - at least 45, at most 55 %
     - transistors, drawn core extracted
   * - Free-running period jitter (rms), an estimate from .noise (period_jitter)
     - 107 ps
     - 107 ps
     - 115 ps
     - at most 200 ps
     - transistors, drawn core extracted
   * - Supply current locked at 3x, injection on, less the bench reference (supply_current)
     - 94.1 uA
     - 94.1 uA
     - 94.1 uA
     - at most 160 uA
     - transistors, drawn core extracted
   * - Start-up from the supply ramp to the first full output period (startup)
     - 584 ns
     - 606 ns
     - 682 ns
     - at most 1000 ns
     - transistors, drawn core extracted
   * - Lock half-range at 3x from the model, with this corner's block parameters (lock_third_model)
     - 3.21 %
     - 3.32 %
     - 3.37 %
     - at least 2.5 %
     - model on the corner's block figures
   * - Model against transistors, lock half-range at 3x (model_agreement)
     - 14.4 %
     - 15.4 %
     - 18.4 %
     - at most 20 %
     - model against transistors
   * - Model of the published oscillator locks at 16.2 MHz (model_published_16m2)
     - 2.86e-05 %
     - 2.86e-05 %
     - 2.86e-05 %
     - at most 5 %
     - model, published case
   * - Model of the published oscillator locks at 27 MHz (model_published_27m)
     - 9.61e-05 %
     - 9.61e-05 %
     - 9.61e-05 %
     - at most 5 %
     - model, published case
   * - Model gives no lock at 2x, input detuned 1% (model_no_second_harmonic)
     - 47.4 %
     - 47.4 %
     - 47.4 %
     - at least 5 %
     - model, published case
   * - Model's odd-harmonic half-ranges in hertz, spread at 1x, 3x, 5x (model_equal_hertz)
     - 1.02 %
     - 1.02 %
     - 1.02 %
     - at most 15 %
     - model, published case
   * - Lock detector's self-checking bench around the model (logic_bench)
     - 0 failures
     - 0 failures
     - 0 failures
     - at most 0 failures
     - Icarus, RTL around the model
   * - Unknown outputs after reset, Icarus (logic_reset)
     - 0 outputs
     - 0 outputs
     - 0 outputs
     - at most 0 outputs
     - Icarus, RTL
   * - Router violations, stock OpenROAD flow (logic_route)
     - 0 violations
     - 0 violations
     - 0 violations
     - at most 0 violations
     - stock OpenROAD flow
   * - Worst setup slack, slow and fast corners, 5% derate (logic_setup_slack)
     - 2.75 ns
     - 2.75 ns
     - 2.75 ns
     - at least 0 ns
     - stock OpenROAD flow
   * - Worst hold slack, slow and fast corners, 5% derate (logic_hold_slack)
     - 0.0757 ns
     - 0.0757 ns
     - 0.0757 ns
     - at least 0 ns
     - stock OpenROAD flow
   * - Output cycle after the injection enable at which lock rises, 3x, input detuned 1% (lock_detect_rise)
     - 114 cycles
     - 114 cycles
     - 114 cycles
     - at most 150 cycles
     - transistors and RTL, d_cosim
   * - Falls of lock after it rose, 3x, input detuned 1%, 150 output cycles (lock_detect_hold)
     - 0
     - 0
     - 0
     - at most 0 
     - transistors and RTL, d_cosim
   * - Free-running frequency at ss, -40 C, 1.98 V, capacitance high (free_running_slow_crossing)
     - 6.34 MHz
     - 3sigma of 2 samples
     -
     - at least 6, at most 10 MHz
     - transistors, drawn core extracted
   * - Free-running frequency at ff, 105 C, 1.62 V, capacitance low (free_running_fast_crossing)
     - 9.72 MHz
     - 3sigma of 2 samples
     -
     - at least 6, at most 10 MHz
     - transistors, drawn core extracted
   * - Free-running frequency sigma over mean, mismatch, typical corner (free_running_spread)
     - 0.0140
     - sigma/mean of 1 samples
     -
     - at most 0.015 
     - transistors, drawn core extracted
   * - Start-up from en rising after 1.1 us low, supply up, to the first full output period (startup_en)
     - 554 ns
     - 704 ns
     - 704 ns
     - at most 1000 ns
     - transistors, drawn core extracted
   * - Supply current with en low and ref held low, leakage, from a transient (supply_current_disabled)
     - 0.0276 uA
     - 0.0837 uA
     - 1.32 uA
     - at most 5 uA
     - transistors, drawn core extracted
   * - Free-running frequency with ref stuck high or low, injection code 2 and 7 (free_running_ref_stopped)
     - 7.55 MHz
     - 7.81 to 7.81 MHz
     - 7.97 MHz
     - at least 6, at most 10 MHz
     - transistors, drawn core extracted
   * - Free-running duty cycle with ref stuck high or low, injection code 2 and 7 (duty_ref_stopped)
     - 50.0 %
     - 50.2 to 50.2 %
     - 50.3 %
     - at least 45, at most 55 %
     - transistors, drawn core extracted
   * - Lock time from free-running at 3x, 1.5% detuning, reference started a quarter, half and three quarters of its period after a clk rise (lock_time_third_phases)
     - 1 cycles
     - 1 to 9 cycles
     - 9 cycles
     - at most 50 cycles
     - transistors, drawn core extracted
   * - Model of the published oscillator locks at 5.4 MHz with 3 uA (model_published_5m4)
     - 1.40e-04 %
     - 1.40e-04 %
     - 1.40e-04 %
     - at most 5 %
     - model, published case
   * - Source and sink current within 2% of their value at vdd/2 over vc = 0.45 V to VDD - 0.45 V (cp_flatness)
     - 1.07 %
     -
     - 1.07 %
     - at most 2 %
     - drawn cell, extracted
   * - Capacitance between top and bot at 1 MHz, sized so that vc carries about 1 pF with its loads (cap_value)
     - 800 fF
     - 800 fF
     - 800 fF
     - at least 760, at most 840 fF
     - drawn cell, extracted
   * - Trip point of the comparator on the vhi tap, from that tap (comp_trip_hi)
     - -1.03 mV
     - -0.414 mV
     - 0.207 mV
     - at least -15, at most 15 mV
     - drawn cell, extracted
   * - Trip point of the comparator on the vlo tap, from that tap (comp_trip_lo)
     - -0.195 mV
     - 0.466 mV
     - 1.43 mV
     - at least -15, at most 15 mV
     - drawn cell, extracted

.. end of generated characteristics

The published oscillator's free-running frequency of 5.42 MHz agrees with
the published one by construction, because the case takes its loop delay of
4.125 ns from the published period of 0.1845 us. The case is tested by its
locks at 5.4, 16.2 and 27 MHz with 3 uA of sinusoidal injection, by no lock
at twice its frequency, and by equal half-ranges in hertz at 1x, 3x and 5x.

Supply current and start-up at each corner
------------------------------------------

.. generated by doc/results.tcl: corners

Generated by ``doc/results.tcl`` from the sign-off run of ``signoff/ilro.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Free running
     - Locked at 3x, 1%
     - en low
     - Start-up from the supply ramp
     - Start-up from en
   * - tt, 27 C, 1.80 V
     - 90.0 uA
     - 94.1 uA
     - 0.0837 uA
     - 606 ns
     - 704 ns
   * - ss, -40 C, 1.62 V
     - 77.6 uA
     - 81.7 uA
     - 0.0276 uA
     - 682 ns
     - 608 ns
   * - ff, 105 C, 1.98 V
     - 104 uA
     - 108 uA
     - 1.32 uA
     - 584 ns
     - 554 ns

.. end of generated corners

Start-up runs from the end of a 100 ns supply ramp with en high, or from en
rising through its 10 kohm after 1.1 us low with the supply up, to the end of
the first output period within 10% of the settled period (extracted). While
en is low clk is held low, every bias is off and vc is held at vss. With en
low and ref stopped the IP draws only leakage, which is largest at ff and
105 C; a running ref still switches the transconductor's input stage, which
en does not gate. After en rises the first period is long while the bias
starts, and the next ones can be short: at tt the second is 114.8 ns against
a settled 128.0 ns (``make characterize`` on commit 922784a, table below).
After a supply ramp the first period can be short. Near the fast end of the
window, at ff and 1.62 V, these periods can be shorter than the 100 ns of the
10 MHz limit, and no row bounds them, so hold clk off from the logic until
the start-up time above has passed.

Pins, clk and sensitivities
---------------------------

The pin figures are simulated on the whole IP with the drawn cells
extracted, each pin driven through 1 kohm with 1 ns edges at injection code
2 (``make characterize``, on commit 922784a). Input capacitance is the
charge drawn over an edge and the 10 ns after it, divided by the swing. A
threshold is that of the pin's first stage, the mean of a 300 ns rising and
falling ramp. The wiring of a future top layout is not included. The
sensitivities are least-squares slopes of the free-running frequency at tt.
The frequency falls with the supply because the swing is a third of the
supply while the pump current is fixed, and it follows iref because the pump
mirrors it.

.. generated by doc/characterize.tcl from runs/characterize/pins, runs/characterize/supply, runs/characterize/temperature, runs/characterize/iref

==============================================================  ================  =================================  =================================  =================================
Figure                                                          Unit              tt_027C_1v80                       ss_n40C_1v62                       ff_105C_1v98
==============================================================  ================  =================================  =================================  =================================
Input capacitance, ref                                          fF                1.59                               1.45                               1.70
Input capacitance, en                                           fF                37.42                              35.73                              40.32
Input capacitance, inj0                                         fF                2.10                               2.02                               2.21
Input capacitance, inj1                                         fF                2.13                               2.05                               2.22
Input capacitance, inj2                                         fF                2.41                               2.53                               2.38
Switching threshold, ref                                        V                 0.881                              0.780                              0.977
Switching threshold, en                                         V                 0.882                              0.781                              0.977
Switching threshold, inj0                                       V                 0.874                              0.773                              0.962
Switching threshold, inj1                                       V                 0.860                              0.770                              0.923
Switching threshold, inj2                                       V                 0.852                              0.782                              0.896
Injection current with inj at 0.7 vdd, least of the three pins  % of that at vdd  99.4                               96.6                               99.8
clk rise time, 10% to 90%                                       ns                0.172                              0.252                              0.145
clk fall time, 90% to 10%                                       ns                0.112                              0.132                              0.103
clk while en is low, highest                                    mV                0.000                              0.000                              0.158
First clk rise after en rises                                   ns                81.5                               155.7                              71.8
Periods after the first clk rise                                ns                380.1, 114.8, 127.9, 128.0, 128.0  332.4, 119.9, 132.4, 132.5, 132.5  368.7, 114.0, 125.7, 125.5, 125.4
==============================================================  ================  =================================  =================================  =================================

====  ==============  ============  =============  ===========
Pin   Threshold (V)   VIL, at most  VIH, at least  Margin (mV)
====  ==============  ============  =============  ===========
ref   0.780 to 0.977  0.3 vdd       0.7 vdd        294
en    0.781 to 0.977  0.3 vdd       0.7 vdd        295
inj0  0.773 to 0.962  0.3 vdd       0.7 vdd        287
inj1  0.770 to 0.923  0.3 vdd       0.7 vdd        284
inj2  0.782 to 0.896  0.3 vdd       0.7 vdd        296
====  ==============  ============  =============  ===========

===========  ===============  ===================  =====================
Quantity     Points           Frequency (MHz)      Least-squares slope
===========  ===============  ===================  =====================
Supply       1.62, 1.8, 1.98  8.403, 7.814, 7.266  -40.4 %/V
Temperature  -40, 27, 105     7.836, 7.814, 7.757  -70.7 ppm/C
iref         9, 10, 11        7.084, 7.814, 8.536  0.929 % per % of iref
===========  ===============  ===================  =====================

Lock range
----------

The published analysis gives the lock half-range of a sinusoidal injected
current of amplitude Iin as::

    |delta omega| <= 4 Iin / (Tnat ICP)   (rad/s)

(Enhanced Mathematical Model for Studying Fundamental Behaviors of Injection
Locked Relaxation Oscillator, Section IV, equation 24), which is
2 alpha / (pi Tnat) in hertz with alpha = Iin/ICP, at every odd harmonic. The
transconductor is switched rail to rail, so its current is a square of
plus or minus Itail. A square adds at most Itail x Tin/2 of net charge to each
half period, so its half-range is::

    |delta f| <= alpha / Tnat   (Hz)

at the input, equal at every odd harmonic, which is alpha/N of the input
frequency. At code 2 (alpha = 1/8) that is 12.5%, 4.17% and 2.5% at 1x, 3x
and 5x for an ideal square with no loop delay.

The model's half-ranges at code 2 at each corner are below in percent of the
input frequency (the smaller side), with the transistors' 3x brackets from
the agreement bench's 72-cycle lock runs: each side locked at the lower
figure and did not lock at the upper one. Each run's detuning is uncertain
by the spread of the four free periods that set its reference, and the
proven error widens each bracket by that spread.

.. generated by doc/results.tcl: lock ranges

Generated by ``doc/results.tcl`` from the sign-off run of ``signoff/ilro.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1x, model
     - 3x, model
     - 5x, model
     - 3x, transistors, high side
     - 3x, transistors, low side
     - Error proven
   * - tt, 27 C, 1.80 V
     - 11.6%
     - 3.32%
     - 1.68%
     - 3.01% to 3.68% (free spread 0.141%)
     - 3.06% to 3.75% (free spread 0.0187%)
     - 15.4%
   * - ss, -40 C, 1.62 V
     - 11.6%
     - 3.21%
     - 1.57%
     - 2.92% to 3.57% (free spread 0.111%)
     - 2.98% to 3.64% (free spread 0.115%)
     - 14.4%
   * - ff, 105 C, 1.98 V
     - 11.4%
     - 3.37%
     - 1.76%
     - 3.07% to 3.75% (free spread 0.164%)
     - 3.80% to 4.04% (free spread 0.153%)
     - 18.4%

.. end of generated lock ranges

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

Stability
---------

No block of the ILRO contains a feedback amplifier: the comparators run open
loop and the bias mirror has no amplifier in its loop. No stability row
therefore applies. The bias mirror has a zero-current state, and its start-up
device brings it up from a supply ramp with en high (row ``startup``) and
from en rising with the supply up (row ``startup_en``).

Lock detector
-------------

The detector reports a frequency lock: no slip of 1% a cycle. That is
coarser than the rows' criterion of a phase within 5% of a period, so lock is
a status for the microcontroller and not a proof of the rows. Every 8 clk
cycles the detector adds the ref edges counted less 8N to an error that it
keeps over the whole qualification. lock rises after Q(N) windows with the
error within +-1, and falls at the end of the first window in which it
leaves +-1.

.. list-table::
   :header-rows: 1

   * - N
     - Q(N), windows
     - Lock rises after
     - Longest high stretch under a 0.5% slip
   * - 1
     - 38
     - 304 cycles
     - 296 cycles
   * - 3
     - 13
     - 104 cycles
     - 96 cycles
   * - 5
     - 8
     - 64 cycles
     - 56 cycles

Beside the transistors at 3x and 1% detuning (lock_detect, d_cosim), lock
rises at the cycle that the characteristics give and never falls. A slip of
one ref cycle at 3x or 5x moves the error by one count, which the one-count
uncertainty of each read hides: just outside the 3x range with sinusoidal
injection, or with reference jitter at the square's edge, lock stays high
between such slips. rst_n must follow en. The logic is timed in the stock
OpenROAD flow with clk at 92.5 ns (a 10 MHz part locked at 1x and 8% fast)
and ref at 18.5 ns, with the Gray bus into the clk domain bounded to 4 ns.

Layout
------

The charge pump, the timing capacitor and the comparator are drawn by Magic
scripts from the kit's device generators, and every run simulates them as
extracted (capacitance only). The bias, ladder, latch, transconductor and
the top are not drawn yet, so no pin positions are given.

.. generated by doc/results.tcl: cells

Generated by ``doc/results.tcl`` from the sign-off run of ``signoff/ilro_core.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Extracted wiring
     - Row on its own bench
   * - ilro_cap
     - 421 um2
     - 45.1 fF
     - cap_value: Capacitance between top and bot at 1 MHz, sized so that vc carries about 1 pF with its loads
   * - ilro_comp
     - 1260 um2
     - 116 fF
     - comp_trip_hi: Trip point of the comparator on the vhi tap, from that tap; comp_trip_lo: Trip point of the comparator on the vlo tap, from that tap
   * - ilro_cp
     - 4560 um2
     - 415 fF
     - cp_flatness: Source and sink current within 2% of their value at vdd/2 over vc = 0.45 V to VDD - 0.45 V

.. end of generated cells

Curves
------

The curves are made by ``make plots`` (``doc/plots.tcl``, gnuplot) from the
runs named with each. The pictures of the drawn cells are made by
``make pictures`` (``layout/picture.py``, KLayout) from the GDS of the same
commit.

``doc/frequency.png``: free-running frequency at tt against supply at -40 C,
27 C and 105 C (``signoff sim bench/blocks/crossings.toml freerun`` with
``--at vdd=1.62,1.8,1.98 --at temp=-40,27,105``, by ``make plots`` on the
circuit of commit 2520a77, extracted).
The frequency falls with the supply, because the swing is a third of the
supply while the pump current is fixed.

.. image:: frequency.png

``doc/half_range.png``: the model's lock half-range at tt against injection
code at 1x, 3x and 5x, with the transistors' 3x brackets at code 2 from the
agreement bench (sign-off run of commit 2520a77). The model at codes other than 2
uses the transconductor's charge per half period measured at code 2.

.. image:: half_range.png

``doc/lock_transient.png``: phase of clk against ref/3 after the injection
enable at tt, 3x and 1% detuning, with the lock detector's output, from the
lock_detect bench (d_cosim, sign-off run of commit 2520a77, extracted). The
phase settles within about 15 cycles, and lock rises at cycle 114, after the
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

The following stand open in ``signoff/pending`` with their figures, and are
printed by every CI run.

- The comparators' trip sigma (5.7 mV and 11.6 mV at tt) is above the 3.5 mV
  of the plan, so the frequency's spread under mismatch is about 1.4%, inside
  its row but with little margin.
- The drawn comparator takes 5.1 ns where its schematic takes 2.9 ns, and its
  schematic does not carry its internal wire loads.
- The comparator draws 29.5 uA at tt and 33.5 uA at ff against a budget of
  30 uA. The supply current row is met.
- The extracted pump's source is 1.6% above 10 uA at ff, and its current
  varies by more than 2% over the swing at ff with resistors and capacitors
  high.
- Every DC point through the bias mirror falls back to gmin stepping.
- The multiplier (f/3 and f/5) is not built, and only the charge pump, the
  timing capacitor and the comparator are drawn.
- CI takes more CPU time than the 150 minutes planned (see the README).

The lock detector cannot tell a single slip of one ref cycle at 3x or 5x from
the one-count uncertainty of its reads. Just outside the 3x lock range with
sinusoidal injection, or with reference jitter at the square's edge, lock
stays high between such slips. Every drift of 1% or more is caught.
