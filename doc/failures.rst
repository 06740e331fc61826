Design failures
===============

Each entry gives what was seen, its cause and the fix.

res_xhigh_po without temperature coefficient or noise
-----------------------------------------------------
A 10 MOhm res_xhigh_po read the same value at 27 C and at 70 C, and a divider made of it showed only
the noise of its partner in ``.noise``. The kit's body resistor depends on its own voltage, so ngspice
evaluates it as a behavioural element, which drops ``tc1`` and ``tc2`` of its model and makes no
noise. A later ``.param`` or ``.subckt`` of the same name is ignored, and ``alterparam`` can't reach the
kit's sheet-resistance parameter.

Fix: ``scripts/sim_netlist.py`` writes the simulated copy of each cell in ``build/sim``. It scales
every body length by ``xhigh_tcf``, which ``benches/xhigh_tc.spice`` computes from the run's
temperature and the corner's sheet resistance before any analysis, and it adds a floating noise
current of a plain resistor of the same value. The schematics in ``cells/`` are left as drawn.

Operating point of the whole channel
------------------------------------
Every transient that started from an operating point failed its stepping methods and fell back to
ngspice's transient operating point. Once in two 25 s runs it settled on a false state, and the
small-signal decks of the whole channel read a gain of -103 dB. Nodes held only by TOhm
pseudo-resistors and picosiemens leave the DC problem near singular at gmin 1e-17.

Fix: transient decks power the channel up from zero with ``uic`` and run the host's wake-up
sequence. The small-signal decks (band, noise) run the front end with the rectifier replaced by its
input load, whose operating point converges. Gain at 8 Hz is taken from a transient of the whole
channel.

False state after a class-B crossover
-------------------------------------
In one 25 s run at 0.3 mVp the filter output fell by 300 mV at 6.75 s and stayed at 0.504 V with no
signal. A rerun of the same deck with more nodes saved did not repeat it. Trapezoidal integration
rings after each crossover of the rectifier's class-B stage, and the ringing is the likely trigger.

Fix: the channel decks integrate with gear. The false state itself is not yet explained and stays
on the list of open faults.

vref buffer oscillation
-----------------------
In the whole channel vref, the filter output and the rectifier output swung by hundreds of mV at 1
to 3 kHz, and ngspice fell to 20 us steps. The class-AB steering pull-up of the first vref buffer
had 26 degrees of margin and broke into large swings under the rectified load.

Fix: a class-A buffer, a fixed 20 nA pull-up and an NMOS sink under Miller feedback, with 30 pF more
Miller capacitance switched in during rst, when C2 and Cavg hang on vref.

ota_bd output offset
--------------------
The PMOS output mirror gave 8.6 pA of output current (23 mV of input offset), because a weakly
inverted pfet_g5v0d10v5 loses about 8 % of drain current per volt of Vsd at any length and the two
sides sat at 0.7 V and 2.2 V. Both sides are now cascoded. A W = 2 cascode then leaked 3 pA by
GIDL at fast_hot and was narrowed to 0.42/4.

Averager division ratio at fast_hot
-----------------------------------
The divider's units, with gates at vss, were ten times stronger at fast_hot, and obuf's 1/gm
against the dump branch cut the ratio from 540 to about 130, so tau fell to 1.1 s. The unit gates
now sit one replica Vsg below out, so every unit passes about 2 pA at every corner. A W = 1
precharge switch on the replica gate leaked more than the 2 pA replica and was made 0.42/10.

Averager leakage on Cavg
------------------------
The single precharge switch on Cavg leaked 22 fA at fast_hot against the 15 fA budget, because its
junction saw Cavg less vref. The switch is now a T whose middle node is held at out in run mode.

Preamp feedback pseudo-resistor at 70 C
---------------------------------------
The feedback time constant is 1.4 s at typical but 0.09 s at fast_hot. Every inner node of the
40-unit NMOS string sits on an n+ junction in a p-well tied to out, and at 70 C each junction's
zero-bias conductance (about 0.9 pS) shorts part of the string. A PMOS string with its n-wells on
out (p+ junctions leak about 20 times less) reached 1.2 to 2.0 s on the block benches, but its
operating point can fall onto a false state at the corner vcm levels, so it was not taken in. Open.

Preamp string gate replica
--------------------------
A replica of L = 1 sat 130 mV away from the L = 20 string in gate voltage, which put the
pseudo-resistance off by orders of magnitude. The replica is now made of the string's own units.

Preamp input step at release
----------------------------
Cutting the tail current during rst put a 20 mV step on the non-inverting input at release and
sent the output to 1.57 V. The tail now stays constant and rst boosts the second stage instead.

Rectifier loop at slow_cold
---------------------------
At slow_cold the sourcing half of the class-B stage delivers at most about 16 nA from 6.6 nA of
bias, under the 21 nA of full signal, so the rectifier loop does not regulate at +105 mV. Open.
