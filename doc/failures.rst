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
no DC current, was one cause and was replaced by a metal link. The off-state
switches on the bias nodes are the other: removing all five cleared it in a
scratch copy, removing any four did not. They are kept, because en must turn
every bias off, and the trip-point sweeps of the jitter bench pay for it in
run time (under a minute at tt, several minutes at ss). Raising itl1 and itl2
to 500 in that deck cut the fallbacks by about three quarters, and its sweeps
use 2 mV and then 40 uV steps. The cause is not found yet.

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
