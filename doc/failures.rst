Design failures
===============

Each entry gives what was seen, its cause and the fix.

res_xhigh_po without temperature coefficient or noise
-----------------------------------------------------
A 10 MOhm res_xhigh_po read the same value at 27 C and at 70 C, and a divider made of it showed only
the noise of its partner in ``.noise``. The kit's body resistor depends on its own voltage, so ngspice
evaluates it as a behavioural element, which drops ``tc1`` and ``tc2`` of its model and makes no
noise. A later ``.param`` or ``.subckt`` of the same name is ignored, and ``alterparam`` can't reach the
kit's sheet-resistance parameter. Its voltage coefficient also turns the body's resistance negative
at kilovolts, and in the whole channel Newton parked degeneration nodes there in the middle of
transients: a node fell to -0.8 V, the rectifier's amplifier latched with its sourcing half on, and
out ramped to 1.1 V within 25 s at 0.3 and 0.95 mVp (``function`` +3859 %, ``average_0p95`` +1220 %
at typical and +6894 % at slow_cold).

Fix: ``scripts/sim_netlist.py`` writes the simulated copy of each cell in ``build/sim``, where every
res_xhigh_po is drawn as the kit's subcircuit draws it (two heads, the body and the poly-to-substrate
capacitance at each end) with linear resistors that carry the kit's temperature coefficients,
sheet resistance, corner and mismatch, and make their own thermal noise. Only the voltage
coefficient is left out, which moves these resistors by under 0.05 % at the few hundred millivolts
they see. The same 0.3 mVp run at typical then holds the rectifier in its state through 12 s. The
schematics in ``cells/`` are left as drawn. An earlier copy scaled each body length by a factor set
from the temperature and added a noise current; it restored the coefficient but not the false
states.

Operating point of the whole channel
------------------------------------
Every transient that started from an operating point failed its stepping methods and fell back to
ngspice's transient operating point. Once in two 25 s runs it settled on a false state, and the
small-signal decks of the whole channel read a gain of -103 dB. Nodes held only by TOhm
pseudo-resistors and picosiemens leave the DC problem near singular at gmin 1e-17. Node sets taken
from a settled transient were not enough: Newton from them failed at gmin 1e-15 and below, and
gmin stepping then carried the beta multiplier to its zero-current state.

Fix: transient decks power the channel up from zero with ``uic`` and run the host's wake-up
sequence. The small-signal and loop benches (``band``, ``noise``, ``stability``) settle the circuit
by such a transient, solve its operating point by Newton at gmin 1e-13 from the settled node
voltages, and step gmin down by a factor of three to 1e-17, each solution seeding the next
(``fangm/spice.py``). A step that fails is retried closer to the last solved one. The gmin reached
is printed, and a final solution that strays more than 20 mV from the settled transient on the
main nodes fails the bench.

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
Driving the input device's gate from an ideal copy of the coupling node brought the THD to 0.20 %.

Fix: the amplifier drives one steering device, and the class-B split happens on a steering node of
a few femtofarads between two common-gate devices, so neither the amplifier output nor the output
gates slew across the gap. The rectifier now adds 0.23 % of THD to the filter alone (0.11 % to
0.35 %) at tt, 2.0 V and 0 C (``rectifier_thd`` block bench); the other five points of the row were
not run on the block bench.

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
The feedback time constant was 1.4 s at typical but 0.09 s at fast_hot. Every inner node of the
40-unit NMOS string sat on an n+ junction in a p-well tied to out, and at 70 C each junction's
zero-bias conductance (about 0.9 pS) shorted part of the string.

Fix: four PMOS units with their n-wells at vcm and a gate set by a replica on out, biased from
bias_ref's Vgs-over-R branch. Two more causes came up on the way: at slow_cold the replica's gate
sat at 34 mV and its NMOS sink was in triode, and at fast_hot the off input reset switch (0.42/0.5)
held inp with about 2.3 GOhm, a 1.4 s high-pass against the piezo and Cin. Units of 0.84/1 (the
replica's Vsg is 45 mV lower) and an input reset switch of L = 8 give 1.96 / 2.63 / 1.24 s
(``preamp_tau``). At the slow_hot crossing it reads 4.5 s (``doc/crossings.rst``).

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
At slow_cold the sourcing half of the first class-B stage delivered at most about 16 nA from 6.6 nA
of bias, under the 21 nA of full signal, so the rectifier loop did not regulate at +105 mV.

Fix: the steering stage of the new crossover. Each half now delivers at least 53 nA (source) and
62 nA (sink) at slow_cold (``rectifier_dc``). A DC step had hidden the sink limit: it left x half a
volt behind the coupling node, whose well junctions then clamped it at -0.23 V. The bench now ramps
the coupling node past the limit.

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

Averager divider that could not sink
------------------------------------
The first divider's PMOS units, gates one replica Vsg below out, saturated at the replica current
(2 pA) as soon as the OTA sank current, so the whole divider sank at most 108 pA while the follower
needs about 0.9 nA whenever the rectified input dips toward zero. The averager clipped on every dip
and settled about 30 % high at 0.95 mVp. Its dump branch also returned 539 parts in 540 of the
OTA's current into out, which only obuf held, so out carried 3 to 22 mVpp of ripple.

Fix: NMOS units, ten in series to Cavg and 43 in parallel to a dump node of their own, with gates
one replica Vgs above dump. A unit now saturates only while the OTA sources, where 43 units pass
1.5 to 2.0 nA. A two-stage dump follower holds dump at Cavg, so out carries only Cavg's own ripple
(0.18 to 0.25 mVpp at 89 mVp, ``averager_mean``). The division is 1:430, which keeps the time
constant inside 3 to 7 s at every corner.

- A 16 nA output source in the dump follower let the operating point settle with Cavg at 2.4 V,
  held up by the follower. Its source is 3 nA, under the OTA's 4 nA tail.
- With 1 pF and 15 MOhm of compensation the dump follower fell into a limit cycle at slow_cold under
  113 mVp, where its sink current drops to about 1 nA at the dips. It has 3 pF and 30 MOhm.
- A w 1, l 0.5 power-down clamp on the follower leaked 34 pA at fast_hot and moved the averager by
  9 mV. The clamps are long and come as a matched pair.
- With the divider's p-well on out, obuf's offset sat across eleven junctions on Cavg (about 23 fA,
  -0.64 mV on ``averager_leakage_70c``). The well and the T switch's hold sit on dump.
- A 2 nA boost on the divider gates during rst pushed out 55 mV high and cost 0.27 mV at release.
  It was removed.

Averager precharge to vref
--------------------------
rst tied Cavg to vref while the rectifier's zero-input output sits a pedestal (about 10 mV) above
it, so out still travelled after release (``wakeup_average`` -3.8 mV at typical). Following the input
in fast mode alone can't replace the tie, because a few nA slew 150 pF by only 30 V/s.

Fix: rst ties Cavg to the averager's own input, which Rout holds at the zero-input level. Cavg sits
within 0.5 uV of it at release and ``wakeup_average`` reads -0.10 mV at typical and 0.15 mV at
slow_cold on the whole channel.

Filter band over temperature
----------------------------
The filter's upper band edge moved from 14.2 Hz at 0 C to 17.7 Hz at 70 C at tt. At a fixed bias the
bulk- and source-degenerated transconductors drift under 5 % over that range, but the PTAT current
over res_xhigh_po, which falls with temperature, added about 20 %.

Fix: bias_ref has a second branch that forces the Vgs of a weakly inverted NMOS across a
res_xhigh_po, and the filter (and the preamp) take their bias from it. The filter alone then reads
14.6 / 14.9 / 14.7 Hz at 0 / 27 / 70 C (``filter_ac``, block bench outside CI).

Extracted serpentine in the channel
-----------------------------------
With ota_bd simulated from its extraction, the 2 s gain run took over 20 minutes instead of 30 s:
the degeneration serpentine extracts as about 460 res_xhigh_po segments an OTA, each a behavioural
resistor with its own noise source. The simulated copy joins each serpentine into one resistor and
splits the inner nets' capacitance to its ends (``scripts/sim_netlist.py --merge-series``), which LVS
does too when it merges series resistors.

Extracted ota_bd and the band
-----------------------------
The wiring of the drawn ota_bd added about 7 % to the C1 node, and the upper band edge fell from
14.9 to 13.9 Hz at typical (10.4 Hz at slow_cold, under the stretch window). C1 is now 1.81 pF, which
gives 15.0 / 11.2 / 19.5 Hz on the filter block bench.

Preamp wake-up
--------------
The whole channel's filter output sat 9 to 20 mV away from its settled value 50 ms after release,
and the cause was the preamp's output moving after release while its summing node stood still.

- Power-up dragged inp up through Cin, and only an off PMOS brought it back, which the preamp
  carried to its output at a gain of 126. rst now holds inp at vss.
- A reset switch with its p-well at vcm latched at power-up at fast_hot (out at 4 mV, the switch's
  junction forward-biased, vcm pulled to 0.38 V). The root was a load source node parked at
  kilovolts (see the rectifier's latch below); long diodes on those nodes remove it, and the
  benches that start from an operating point converge again.
- The string gate's replica slews its gate divider at about 20 V/s at any size, so the gate was 75
  to 200 mV high at release. rst now clears the gate and the replica pulls it up from below.
- A W 18 boost device put the first stage 5.4 mV off its run-mode level in rst, 4 mV at the output.
  The boost is now nine units of the second stage.
- The reset switch turned off slowly and left its whole channel on the summing node. It now opens
  about 10 ms after rst falls, with a full-size dummy on a local inverter.

``wakeup_filter`` now reads 8.2 mV at typical with the first of these fixes and 1.5 mV at slow_cold
with all of them (whole channel).

Preamp string rectification at 70 C
-----------------------------------
With 105 mVp at the output, 2.0 V and 70 C, the preamp's output DC sat 24.8 mV (slow_cold) and
31.7 mV (fast_hot) above its zero-input value, against 10 mV. Over a cycle the string's inner nodes
showed the units next to sum driven far harder than the unit next to out: the gate followed out by
0.89, well above n/2.

Fix: a gate share of 0.54 (``xgate_hold`` 0.84 pF against 1.0 pF to out), at which the outer units
are off by equal and opposite amounts and cancel. The shift is +2.9 / +0.2 / +3.9 mV from power-up
(``preamp_tone_dc``). The share is a fixed ratio, centred on the three corners at 70 C and 2.0 V.

Rectifier latch at slow_cold in the channel
-------------------------------------------
In the whole channel the rectifier's amplifier could fall onto a false state: with a 1 ms step
limit at typical, its diode load node went to -0.53 V at release because the load's source node had
parked in the kit resistor's kilovolt solution, where res_xhigh_po passes almost nothing. The
sourcing half then stayed fully on, x sat 0.43 V above the coupling node, the p-well on x
forward-biased the coupling node's junctions, and the coupling node climbed 110 mV in 25 s (out
1.35 V at 25 s, ``function`` -1307 %). A 0.1 ms step limit did not latch. At slow_cold the same
family of states showed as x stuck at 0.23 V after release with a tone present (``gain``).

Fix: long diode-connected NMOS devices (0.42/4) on the degeneration source nodes, which pass
femtoamperes at their 83 mV and remove the kilovolt solution. The same 1 ms-step run then settles
the coupling node to -0.001 mV of vref at 25 s. The preamp's load source nodes had the same
solution and got the same diodes.

Loop benches on false operating points
--------------------------------------
The stability deck held the preamp, the averager and the rectifier around one operating point, and
at gmin 1e-17 the preamp's presence led the rectifier's levels onto false states (vref volts off, or
vcm at 0.46 V); the averager's fast-mode measure failed and voided every row. Each loop now has its
own block and bias_ref (``benches/loops``), settled by a transient and solved as the whole channel
is (``benches/stability.py``). With rst and the divider both on, the averager's settling transient
crawled at microsecond steps, so the dump case settles in fast mode and is solved with fast low.

Coupling time constant and the vref buffer in precharge
-------------------------------------------------------
The rectifier's single-unit coupling pseudo-resistor, sized without the input device's gate load,
gave 6.5 to 7.2 s with Cc. A second matched unit gives 3.3 to 3.6 s (``rectifier_coupling``). The
vref buffer's 30 pF precharge Miller capacitor left a right-half-plane zero that held its loop
margin at 44.9 deg in precharge; a 6 MOhm series resistor moves the zero into the left half-plane
and gives 58 to 60 deg (``stability``).

Zero-input level under mismatch
-------------------------------
Over 30 mismatch samples the averager's untrimmed offset spread with a sigma of 12 mV (mean -0.7 mV,
worst -22.5 mV), mostly the current mismatch of its degenerated OTA's mirrors against its 21 nS, and
with a 10 mV pedestal 7 samples took out below vref (``mismatch_zero_level``, worst -11.5 mV). The
pedestal is now 6 nA into Rout, 30 mV. A smaller averager offset (larger mirror devices) would let it
shrink again.

Power-down bench
----------------
With pd held high every node floats near a rail, and at the channel decks' reltol of 1e-4 ngspice
crawled at microsecond steps: the 50 ms run at typical passed signoff's 30-minute limit. At slow_cold
the mean supply current over the window read -0.0005 nA, charge still leaving the capacitors. The
deck now runs at the default reltol (nothing switches there) for 1 s and averages the last 0.1 s:
0.023 / 0.003 / 0.60 nA at typical / slow_cold / fast_hot, in about 6 s a corner.

Leaking power-down clamp on the midpoint sink's reference
---------------------------------------------------------
At fast_hot the coupling pseudo-resistor's replica put 0.963 nA into the midpoint of Rin while the
midpoint sink took out only 0.938 nA. The short power-down clamp (1/0.5) on the sink's reference
diode leaked 33 pA of the diode's 0.97 nA, so about 12 pA more reached x, the loop carried it at
rest through one output half, and the zero-input level of out held that current rectified.

Fix: a long clamp (0.42/4). The 9.4 mVp rows of the rectifier block bench at fast_hot moved from
-2.90 / -3.52 % to -2.01 / -2.66 % at 10 / 15 Hz.

Rectifier stall at each zero crossing
-------------------------------------
The rectified mean at 9.4 mVp is 1.8 to 3.4 % short of 2/pi of the filter amplitude on the block
bench, worse at 15 Hz than at 10 Hz and worst at slow_cold (rows ``rectifier_mean_0p1_10hz`` and
``_15hz``, limit 2 %). At slow_cold and 15 Hz the loss splits into three parts: the coupling node's
amplitude 1.1 % under the filter output's, x's rectified mean 1.8 % under the coupling node's, and
out less its zero-input level a further 0.5 % short (the static gains of the two halves, about
0.991 and 0.996). The waveforms show x stalled at each zero crossing for 2.5 ms while the coupling
node moves 1.2 mV away, with the steering node creeping across the class-B gap. Its source, twelve
plain 2/8 units, has 1.7 nS of output conductance, so the 0.4 V gap stands for 0.7 nA of steering
current, which the amplifier must swing through at the rate its 30 pF compensation allows.

Tried, not kept (block benches at each corner, recorded in ``doc/attempts.rst``):

- Compensation halved to 15 pF: the stall loss fell from 1.8 to 1.05 %, but the loop kept only 38
  to 50 degrees at -2 mV; 10 pF cut nothing further.
- A wide cascode on the steering source, gate on ibias, in its own well, with the same cascode on
  the amplifier's tail (alone, the cascoded source delivered 12 % less and moved the offset by
  -0.15 mV), output mirrors with half the gate area, 30 pF, and a cascode on the pedestal source.
  The stall fell under 1 ms, the 9.4 mVp rows read -0.53 to +0.03 % and the offset and dead zone a
  few microvolts. But with it Newton found no operating point of the whole channel for ``band`` at
  slow_cold (the descent stopped at gmin 4e-13 with the preamp output 0.1 V off its settled
  level), and stopped at gmin 5e-14 at fast_hot, where the band read 35.9 Hz; ``noise`` at typical
  converged at 5.4e-16. Starting the descent at lower gmin reached 8.7e-16 at slow_cold but not
  fast_hot, and a 3 s settling transient made it worse. Removing the pedestal cascode, or restoring
  the mirrors, or removing the steering cascodes alone each still failed at slow_cold. It also
  raised ``thd_2v0`` at slow_cold and 70 C from 0.89 to 0.98 %.
- Cascodes on the sourcing output pair (0.16 % of gain match) leave their sources floating on
  leakage with that half off.

Open: the two 9.4 mVp rows stay in ``signoff/pending``.

Crossover kick at large signal
------------------------------
With 105 mVp at the filter input, at fast_hot, 2.0 V and 0 C, the filter output reads 0.12 % THD
alone and 0.65 % with the rectifier attached, mostly third harmonic (0.54 mV on 89.7 mVp, second
0.14 mV, fifth 0.08 mV). Averaged by the tone's phase, the filter output steps by 0.85 mV up at
the rising zero crossing and 0.66 mV down at the falling one, and recovers over a quarter cycle: x
lags the coupling node at this slope, stalls at the crossing, then catches up fast, and the step
reaches the high-impedance filter output through the input device and Cc. With the cascoded
steering source of the entry above the steps took one sign at both crossings (even harmonics) and
the worst point rose to 0.57 %. Open: ``rectifier_thd_added`` stays in ``signoff/pending``
(``doc/attempts.rst``); ``thd_2v0``, which holds the whole channel, is met.

Command benches in a folder with capitals
-----------------------------------------
In a clone under /tmp/ci.QX5P the ``noise``, ``band`` and ``stability`` benches failed at every
corner: the settled state they solve from was not found. ngspice lowercases the file name given to
``wrnodev`` (though not the one given to ``wrdata``), so it wrote the node voltages under
/tmp/ci.qx5p, where nothing read them.

Fix: ``fangm/spice.py`` names each wrnodev file relative to the project root, where ngspice runs,
and fails with that reason if the part below the root has capitals. The three benches then gave the
same figures in a clone under /tmp/CaseX as on main.

Averager offset bench on ideal sources
--------------------------------------
``averager_offset``, which gives the averager's leakage row and its offset and time constant to
the mismatch model, drove the averager's vref from an ideal copy of vcm and its input from an ideal
voltage source, where the channel has the rectifier's vref buffer and Rout with the pedestal.

Fix: the bench now places the rectifier at rest before the averager, as ``averager_mean`` does,
and steps the input by a 1 nA current. The leakage shift went from -0.065 / -0.077 / -0.054 to
-0.138 / -0.109 / -0.133 mV at typical / slow_cold / fast_hot (limit 0.5 mV), and over 30 mismatch
samples the zero-input level from 14.9 to 70.7 mV to 3.2 to 54.2 mV above vref (at least 0); the
samples draw their device values in a new order, so sample by sample they do not compare.
``filter_ac``, ``filter_thd`` and ``preamp_wakeup``, design decks outside CI, still take an ideal
vref.

Filter response at rest is not the response in operation
--------------------------------------------------------
The first fit of the model's bandpass to ``.ac`` on the channel's operating point at rest missed the
simulation by 0.72 dB rms, and its gain at 10 Hz put the filter amplitude 12.7 % above what the
channel bench measured at 0.1 mVp (typical). The gain bench's transient reads the filter at
-1.03 dB at 8 Hz, where ``.ac`` at rest reads -0.27 dB. The rectifier's input hangs on C1 of the
bandpass (1.8 pF) through the 20 pF coupling capacitor, and its loading depends on whether the
rectifier rests in its dead zone or conducts. At rest, cn over bp falls from 0.996 to 0.91 between
10 and 40 Hz, while in a transient with signal it stays at 0.996.

Fix: the model bench fits the bandpass and the coupling to a multitone transient of the whole channel
(11 tones from 0.5 to 40 Hz), which drives the rectifier as a tone does. The fit then misses by
0.02 to 0.03 dB rms, and the model's filter amplitude at 10 Hz lies within 0.5 % (typical) to 3.3 %
(fast_hot, 0.95 mVp) of the channel bench's. The band rows still take ``.ac`` at rest, and
``doc/attempts.rst`` gives the edges in operation beside them.

Preamp time constant at the hot crossings
-----------------------------------------
At the slow_hot crossing the feedback time constant read 4.49 s settled, and at
fast_hot_low_supply 1.05 s after release, 4.3 times apart where the window of 1 to 3 s allows 3. At
70 C the contacted diffusions on the string's inner nodes leak a fifth of a unit's conductance into
the vcm wells, so the string passes less current than four units in series. On fast silicon at
70 C the off clear sink leaks 30 pA into the replica's 100 to 130 pA, and the diode-connected
replica runs at about one UT of Vsd, where it passes well under the saturation current that sets
the units' conductance.

No fix is kept. Three attempts brought the time constant within 1 to 3 s at every corner and
crossing (attempt 3 apart from one false operating point), but each missed ``preamp_plus_release``
at fast_hot or ``preamp_tone_dc`` at ss and 70 C (``doc/attempts.rst``).
