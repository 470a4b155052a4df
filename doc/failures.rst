Design failures
===============

Each failure met while the circuits and benches were built, with its cause
and its fix. Figures name the bench and corner that showed them.

Bias stuck at zero current
--------------------------

The first ilro_bias settled with nb near 2.7 V and every copy off when en rose
in a transient (the lock and freerun benches at tt, and the pump bench at
ss). The reference cascode's gate nc is made from a PMOS copy, which needs
current in the reference first, so zero current was a valid state. An NMOS
from vdd to nc with its gate on iref was added: it lifts nc while iref rises
above it and sits about 0.3 V off in normal operation.

Every operating point of the bias needed gmin stepping
------------------------------------------------------

Each point of a DC sweep through ilro_bias fell back to gmin stepping (about
0.15 s a point). A pass gate between the reference diode and nb, which carries
no DC current, was one cause and was replaced by a metal link. Tracing
Newton's iterates with gmin and source stepping turned off showed the rest: a
cycle of four to six iterates in which a cascode's source node (x1, x2) moves
by tens to thousands of volts while iref sits at the 200 V open-circuit
voltage of the bench reference. It starts whenever an iterate cuts a cascode
off, because that node is then held only by the output conductance of a long
mirror device, and the self-referenced loop of nc and pb, which has a
zero-current state, leads Newton into such iterates at almost every corner.
The off-state switches only decide which cycle is hit, which is why removing
them seemed to help. The loop has one DC solution (with the nc loop cut, nc
crosses the input once). Three mends were tried: removing the pmos diode's
cascode converged but lowered the pump's source by 13%; weak resistors and
bypass devices on the internal nodes changed nothing; a resistor-biased
reference without the loop cleared the bias bench at every corner but moved
the failures into the pump bench and the jitter bench. None is kept, and the
jitter deck keeps itl1 and itl2 at 500.

Period stepping by the time step
--------------------------------

The free-running period read 125.3, 126.3 and 127.3 ns on successive cycles at
tt, and the two passes of the lock bench differed by 0.3% to 1%, so the 0.2%
check between them failed. With a 1 ns maximum step the default tolerances let
each threshold crossing land on the time grid. ``.options trtol=1`` held a
free-running clock to 0.03%, but with ref running (injection code 0) single
periods still moved by up to 0.8% at ff in a mismatch sample, because each ref
edge is a breakpoint that restarts the integration. ``.options reltol=1e-4``
holds the period to 0.02 ns with ref running, at about the run time of
``trtol=1``; a 0.1 ns maximum step does as well at 2.4 times the run time.

Comparator too slow
-------------------

The first ilro_comp took 3.7 ns at tt, because its gain node integrated a
small transconductance into the large gates of w=4 l=1 mirrors. Wider input
pairs and narrow mirrors (w=1 l=1) brought it to 2.4 ns. Mirrors at l=0.5
were faster but gave trip errors of 4.4 mV and 41 uA at ff, so the mirrors
stay at l=1. A sense stage built as a copy of the mirror diode was slower
(3.4 ns) and had larger offsets (-4.3 and +6.1 mV), and was dropped.

Pump source high at ff
----------------------

The first cascode bias left the PMOS diode branch's cascode in triode at ff,
and the pump's source came out 2% to 3% high. A pc generator through a
res_high_po drop puts every PMOS source about 0.27 V below vdd at every
corner, and a 16-unit PMOS diode branch brought the up and down mismatch
sigma from 2.2% to 1.7% (8 samples at tt). The source is still 2.5% high at
ff, and 2.1% at the fast crossing: about 0.7% from the 20 Mohm shunt of the
bench reference, 0.7% from the NMOS copy feeding the PMOS diode at a drain of
1.58 V, and 1.4% in the PMOS mirror itself at a Vsg of 0.40 V.

Transconductor timer
--------------------

The idle timer of ilro_inj first never charged, because pulses from fast
minimum inverters put too little charge on its capacitor; slow pull-ups
(l=1) in the delay line fixed it. It then never timed out at ff, because lvt
pull-ups leaked more than the quarter-unit discharge current at 105 C; they
are standard-threshold devices now. The first cut also drew 9.2 uA at tt and
40 MHz, against 8 uA, and the delay line was shortened to three stages.

Transconductor offset
---------------------

With l=0.5 lvt mirrors the average output of the first ilro_inj reached
-0.47 uA at the top of the vc swing, because its output current varied with
Vds, and longer devices were too slow (76% of the charge at 5x, tt). The
w=0.42 l=0.75 mirrors that met both figures nominally did not match: under 8
mismatch samples at tt and 24 MHz the average output ran from -0.23 to
+0.67 uA (sigma 0.29 uA) and the charge per half period from 83% to 111%, and
the whole oscillator locked at 3x gave a duty of 45.7% to 56.2% (lock bench,
8 samples at each corner), against 49.2% to 50.0% free-running. Matching those
mirrors well enough would have made their poles about 5 ns slow. The cell was
redrawn as a current-steering pump: a second copy of the binary legs feeds a
w=4 l=2 PMOS mirror that never switches, and two switch pairs steer the sink
copy and the mirrored source into vc or to a rail. The output sigma fell to
0.031 uA and the locked duty at tt to 49.2% to 50.0% over 8 samples.

Transconductor pulling the free oscillator
------------------------------------------

With injection off, the bare output switches of the steering cell still moved
the charge of their inner nodes into vc on every ref edge. The free period of
the lock bench's two passes then differed by 0.27% in 2 of 8 samples at tt.
Enable switches in series with both output switches fixed it.

Transconductor leak after en fell
---------------------------------

When en fell, nb and nc pulled the floating leg nodes of ilro_inj to
-0.32 V, and the tail switch then drew up to 3.6 nA out of vc. A switch that
holds the legs' common node at vss while the cell is off fixed it (0.001 nA).

Frequency spread from small mirrors
-----------------------------------

Sixteen mismatch samples of the free-running oscillator at tt gave a
frequency sigma of 2.6% of f, against 1.5%. In the pump the source sigma was
2.66% and the sink sigma 1.56% (cp bench, 16 samples at tt), because the
mirror halves ran at a high gm/Id on 1 um2 a unit. The mirror halves of the
pump and of the bias diodes that feed it now use a unit of nfet_01v8
w=0.75 l=6 and pfet_01v8_lvt w=1.5 l=8, which brought the source sigma to
0.46% and the sink sigma to 0.49%. The unit's copies in ilro_inj follow it,
and the comparator tails are short copies at the unit's w/l, because the
unit's full area on nb and pb slows the start-up.

Narrow fingers simulated apart from their schematic
---------------------------------------------------

The first extracted pump gave a sink of 8.97 uA at ss and 11.03 uA at ff,
against 10.04 uA and 10.07 uA on the schematic (ilro_core cp bench). The kit
scales an nfet_01v8's threshold shift for the corner and for mismatch by
(0.035 x 7/w + 0.965), with w taken from the instance. The schematic's
w=8 nf=16 device got a factor of 1.0 while the 16 drawn fingers of 0.5 um,
which Magic extracts as 16 devices, got 1.45. The nfet_01v8 mirror halves of
the pump and of the bias are now written as single fingers of 3 um, in the
form in which they extract, and so are the pmos halves. The extracted sink
is then 10.02 uA at ss against 10.04 uA on the schematic.

Start-up slowed by mirror area
------------------------------

The first resize of the mirrors (nfet w=24 l=6 and pfet w=64 l=8 per 16
units) took the start-up from the supply ramp to 938 ns at ss and 1010 ns at
the slow crossing, because iref and then the pmos diode branch charge every
gate on nb and pb with 10 uA. Half that area, an lvt start-up device and
comparator tails at a small area brought it to about 600 ns at every corner.

Comparator bench sweeps
-----------------------

Under mismatch 11 of 16 trip-point runs failed with a syntax error, because
the coarse sweep of 10 mV either side of the tap missed trips further out and
the fine sweep then had no centre. The coarse sweep covers 60 mV and a missed
trip fails the run by name. The delay bench started its ramp while the
ladder taps were still settling from the supply ramp (a 40 ns time
constant), which put 20 mV of error on the crossing and read 2.17 ns where
2.91 ns is right, and its 60 mV overshoot was too small once the larger
input pairs slowed the ramp. The ramp now starts at 400 ns and overshoots by
150 mV. In ngspice's control language ``<`` inside ``let`` is read as a
redirection, so the bench compares with ``lt``.

Tap kick from larger input pairs
--------------------------------

Larger input pairs couple charge into the tap as their tail follows vc. vhi
moved by about 3 mV during the ramp, which added about 0.3 ns of loop delay
at vhi. This limits the pairs' area as much as their input capacitance does.

Pump and capacitor layout
-------------------------

Magic moved port labels to space where the metal lay only in a subcell, so a
small pad of metal is painted in the top cell under each label. Square
0.26 um vias broke the 0.085 um enclosure rules (via.5a, m2.5), so the vias
are 0.26 by 0.32 um, tall on the device strips and wide on the gate rows.
Metal2 wires of 0.3 um next to via2 pads broke the 0.14 um spacing and are
0.26 um wide. The lone gate contacts of the small devices were under the
minimum metal1 area and carry short metal1 pads. One nwell over the whole
pmos region replaced a well a device, whose notches were under 1.27 um.

Extracted capacitance of the timing capacitor
---------------------------------------------

The extracted ilro_cap read 990 fF against 946 fF on the schematic, because
Magic adds the metal4 over the bottom plate (41.6 fF for a 21.6 um square)
beside the MIM device, although the capm top plate, on the same net as the
metal4, lies between them. The frequency rows are judged on the extracted
netlist, so the square was sized on it (20.6 um, 901 fF extracted).

Lock bench measuring during start-up
------------------------------------

With the larger mirrors the oscillator settles about 700 ns after the supply
ramp, and the free period of the lock bench's second pass, taken over the
four periods before the injection enable at 1.1 us, included the first short
period. It read 126.2 ns against 130.2 ns from the first pass, and the 0.2%
check failed every run. The free stretch is now 1.4 us, so the enable is at
1.5 us.

Transconductor legs short of current
------------------------------------

With the reference diode drawn as four fingers of 3 um, the transconductor's
legs, copies of the unit at w=0.75 l=6, delivered 84% of their charge at tt
and 77% at ss (inj bench at 8 MHz), because the kit models a 0.75 um finger
apart from a 3 um one. The diode and the pump's sink are now sixteen unit
fingers each, and the charge is 99.7%, 101.6% and 99.5% at tt, ss and ff, and
100.3% at ss and 40 MHz.

Drawn comparator too slow
-------------------------

The first comparator layout ran its internal nets on metal3 trunks over the
whole cell and on metal2 tracks 0.16 um apart, which hung 18 to 30 fF on each
of a, b, c, d, x and y, and the extracted comparator took 10.96 ns where the
schematic takes 2.90 ns (comp_delay at tt). Placing each load and mirror next
to the device it serves, so that each net closes within one channel, brought
the wiring to 3 to 9 fF a net and the delay to 5.1 ns. The rest is the
generators' own strips and rings on the few-microampere gain node x.

Comparator layout rules
-----------------------

Where a matched row's end ring shared a side with a device of another height,
the two rings' contact rows did not line up (licon.2, 23 errors), so every
device beside a matched row has a ring of its own. A same-net notch between a
via1 pad and a via2 pad on one 0.26 um track broke met2.2, and the tracks are
drawn 0.34 um tall.

Lock held through slips at the edge of the 3x range
---------------------------------------------------

Just outside the 3x lock range with sinusoidal injection (2.656% detuning,
lockdet bench, case edge_3x_outside_sine), the model's clk slips by one ref
cycle about every 240 clk cycles, and lock stayed high through 13 of the 25
slips and for 4639 of 6000 cycles. Locked to a ref at N times its frequency,
the oscillator has N stable phases one ref cycle apart, so a slip near the
range edge moves the error by one edge, not by N. From an error of 0 or -1 a
single slip stays within plus or minus 1, and because each read of the count
may be one short, no rule on the count alone can tell such a slip from a
locked clk without dropping lock on locked clks too. The detector still
catches any drift of three ref cycles within its qualification, which covers
every slip of 1% or more. Square injection (the model's default) slips every
31 cycles at its range edge and never reads as locked there. Not fixed: the
rule that lock falls at every slip needs a measure of phase finer than one ref
edge.

Model lock range above the transistors'
---------------------------------------

With the loop delay as a pure delay after each threshold crossing, the model
gave a 3x half-range of 4.10% at tt, while lock runs of the transistors
locked at 3.42% and not at 3.73% on either side (agreement bench), so the
bracket could prove no better than 20%, and at ff the transistors did not
lock at hm/1.2. The transconductor was not the cause: its charge per half
period is 99% to 104% of Itail Tin/2 with vc at either end of the swing, and
an ideal square of 1.25 uA into vc in place of it still failed to lock at
3.73%. A charge pulse into vc in the middle of a ramp moved every later clk
edge by exactly Q/ICP (2.49 ns for 25 fC), so the loss lies at the
crossings. A comparator that decides on an integrated overdrive, fitted to
its delays on 8 uA and 12 uA ramps, took the model only to 3.95%. A 5 mV
step into vc at the crossing moves the comparator's decision by 67% of the
step's own time, and the same step 2 ns later by 28%, which is what a
first-order lag of 2.9 ns at the comparator's input gives. The model now
passes vc to each comparator through its measured lag (comp_lag bench) and
keeps the rest of the loop delay fixed. Its 3x half-range is 3.32% at tt.

Charge step of the lag bench moved the other crossing
-----------------------------------------------------

The first comp_lag bench gave the lower comparator negative shifts, because
vc on that bench is an ideal integrator, so the step at the upper crossing
stayed on vc and moved the lower crossing by 0.5 ns. Each step is now taken
back 20 ns after its own decision.

Failing Tcl cases reset the counts
----------------------------------

A test file that called tcltest's cleanupTests reset the pass and fail
counts of the files sourced before it, so tests/all.tcl printed only the
last file's counts. Test files no longer call it, and tests/all.tcl records
every failing case by name and keeps the listed misses apart.

Icarus would not start twice under d_cosim
------------------------------------------

The lock_detect deck first followed the lock deck's two passes, but after
``reset``, or in a second ``tran``, d_cosim saw no ports and ngspice hung,
and loading the detector only in the second pass with ``.if`` made ngspice
evaluate kit parameters that the typical corner does not define. The deck
now runs one transient, stops before the enable to measure the free period,
moves the reference with ``alter`` in a low phase of the old one and
resumes.

Model lock search far above the free frequency
----------------------------------------------

At 1x with codes 3 to 7 the half-range search tries detunings of 28% and
more, where the unlocked model clk, slower than ref, has fewer than the 60
cycles that the stopped-clock check asks for in 72 input periods, so the
search failed as if the clock had stopped. A clk that still runs at about
its own period and slower than ref/N now counts as unlocked, and one that
stops is still an error. The comparator delay bench also ran out of its
transient at a ramp of 8 uA while the model's comparator was being fitted,
and its transient is now 760 ns long.

Lock runs at the default tolerance
----------------------------------

With the lock deck in one transient, a run at tt, 3x and 1% at ngspice's
default reltol took 43 s of CPU against 98 s at 1e-4, but its free frequency
read 7.904 MHz against 7.807 MHz and its phase error 1.60% against 0.019%. A
maximum step of 2 ns at 1e-4 read 8.107 MHz and no lock, and reltol 3e-4 read
7.931 MHz. Halving the step to 0.5 ns moved the free frequency by 0.007%, so
the deck keeps reltol 1e-4 and a 1 ns step. The lock_detect deck runs at the
default, where its figures (lock at cycle 114, no fall) did not move.

Reference coupling into the free period
---------------------------------------

The lock deck runs its free stretch with the reference at a guess of N x 8 MHz
and the injection code at 0. The four free periods that set the reference then
spread by up to 0.14% (0.005% at 3x and -1.5%, 0.11% at 3x and +1%, at tt),
because the reference's edges still reach vc through the off transconductor's
switches and beat with clk. The spread is printed with every run, and the
agreement bench widens its bracket by it.

Lock criterion over the last 20 cycles
--------------------------------------

Judging only the last 20 of 72 cycles counted runs near the edge of lock that
slipped before cycle 53 as locked, which put the published case's 5x
half-range at 445.6 kHz against 419.5 kHz at 3x. Judging every cycle from the
25th gives 415.3 kHz, and the spread of the odd half-ranges fell from 6.2% to
1.0%.

Detector bench with jittered reference
--------------------------------------

Seeded ref jitter of 300 ps rms narrowed the square's 3x range that the
detector's bench finds from 4.16% to 3.96%. Just outside it the clk slips by
one ref cycle at random and rarely, which moves the count error by one, so
lock stays high (edge_3x_outside, now a listed miss beside the same case
without jitter, which passes). At 5x the locked clk edge sits 0.8 ns before a
ref edge, so reads already mix without the offset sweep.

Cross-clock checks without clock groups
---------------------------------------

With the asynchronous clock groups replaced by a bound on the Gray bus, the
flow timed the release of rst_n into the ref domain (recovery slack -1.53 ns
at the fast corner) and hold on the bus. Both have written exceptions: the
reset is released by its own synchroniser, and clk samples the bus at any
phase.

Jitter trip point rounded by alter
----------------------------------

The jitter bench set each comparator's input to its trip point with
``alter`` on a substituted number, which keeps six significant digits, 10 uV
at 1.2 V, so the operating point sat off the trip. The inputs are now a
fixed level plus an offset source in series, and the trip is found by a
short search of operating points (7 at tt, 10 at ss), which also took the
bench from 373 to 47 CPU s at tt. Each of the 144 points of the old sweeps
spent about 2.2 s in failed Newton iterations and gmin stepping through the
bias.

Pin figures at the default tolerances
-------------------------------------

The pins deck read the clk edges at 0.58 and 0.44 ns at the default
truncation tolerance, against 0.17 and 0.11 ns with ``trtol=1``, which agrees
with a run at reltol 1e-4 within 0.6 ps. Thresholds from 100 ns ramps were
up to 0.23 V apart rising against falling at ss, so the ramps are 300 ns and
the mean is taken. The injection current read low during a ramp from the
ramp's own displacement current, so the pin is held at 0.7 vdd before it is
read. A ``save`` of node voltages alone made ``.noise`` abort with no data
saved, so the noise analyses follow ``save all``.

Comparator lag bench tied to its time step
------------------------------------------

The comp_lag bench's ideal charge step gained or lost charge with the time
step, and its base times were carried as six-digit strings, so the measured
lag was off by 0.1% to 0.2% (2.8562 ns against a converged 2.862 ns at tt).
The steps are PWL pulses on breakpoints at reltol 1e-5, and times are read as
offsets from a nominal crossing, because ngspice's measures keep seven
digits and a substituted vector six. One start-up for all three steps was
tried and dropped: the taps follow vc with about 60 ns of memory, so the
later passes decided 73 ps earlier.

Block sweeps through gmin stepping
----------------------------------

The cp and comp_trip decks swept 241 DC points each way, every one falling
back to gmin stepping through the bias, which made them 84 and 95 CPU s of
the model bench's 402 at tt. Operating points at the seven vc values and a
bisection of each trip to 20 uV give the same figures in 0.9 and 4.1 s.

Free period of a slow part
--------------------------

The first single-transient lock deck measured the free period from the first
five clk rises after 0.8 us, which do not fit before the pause at 1.5 us
below about 7 MHz. At ss, 105 C and 1.98 V (6.53 MHz, ``make extremes``) the
measure found nothing and the run failed. The deck now takes a rough period
from two rises after 0.8 us and measures the last four periods before the
pause from there. The same deck, first written without its reltol option,
gave free spreads of 1% to 1.6% in the agreement bench's runs, which is how
the default tolerance's error first showed.
