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
In two of three 25 s runs at 0.3 mVp the filter output fell by 300 mV at one instant (6.3 s, 6.8 s and
19 s into the runs) and stayed at 0.504 V with no signal. With more nodes saved, the event showed the
preamp jumping within one 10 ns step to a state outside the rails (output -0.81 V, first-stage
output 4.78 V, non-inverting input 1.33 V), right at a class-B crossover of the rectifier where
ngspice had cut its step. No physical current can move those nodes so far in 10 ns, so Newton
accepted a false solution, which the TOhm nodes at gmin 1e-17 leave room for. Gear integration did
not prevent it.

Fix: reltol 1e-4 in the whole-channel transient decks (benches/host.spice). The same 25 s run then held the channel to the end, as
did a run with a 1 fS shunt on every node, which was not kept because it loads the circuit.

Rectifier crossover kick
------------------------
The filter output shows 2.6 % THD at 2.0 V in the channel against 0.13 % for the filter alone,
almost all odd harmonics. Near each zero crossing x falls behind the coupling node, the input pair's
common source follows only their average, and about 3 pF of gate-source and gate-body capacitance
of the 3000 um2 input device is then charged from the coupling node and, through Cc, from the filter
output. The sourcing half switches on hard and the error collapses in 0.1 ms, which is the kick.
Driving the input device's gate from an ideal copy of the coupling node brings the THD to 0.20 %.
The pseudo-resistor and the gate-drain capacitance were ruled out. Open: the sink half must be as
strong as the source half from the first nanoampere, or the input gate must be bootstrapped.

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

Coupling time constant and coupling loss
----------------------------------------
The coupling node decayed toward vref with a time constant of 51 s at typical and 55 s at slow_cold,
so an offset step on it at release would not decay within the 25 s run. The replica that sets the
gate of the coupling pseudo-resistor (W/L 100/1 at 0.5 nA) biased the string almost off. A narrower
replica raises the gate, because the same current then needs more gate drive.

The whole channel then read -15.3 % at 0.3 mVp, and 6.7 points of it were lost between the filter
output and the coupling node: the input device's gate loads the coupling node with about 0.7 pF that
the common source does not fully bootstrap, against Cc of 10 pF. Cc is now 20 pF, and the replica
(W = 12) gives 2.76 / 3.67 / 4.22 s at fast_hot / typical / slow_cold. A replica twice as wide moved
the time constant to 17.6 s, the wrong way, which is how the direction was learnt.
