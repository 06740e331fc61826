Attempts on rows that were missed
=================================

Each row below was missed at some point after the first cut. The record gives each attempt, the
run that measured it and its figure. A row still missed stays in ``signoff/pending`` with its best
figure. Every figure comes from the schematic with ota_bd from its extracted layout.

rectifier_mean_0p1_10hz and rectifier_mean_0p1_15hz (missed)
-------------------------------------------------------------
Rectified mean at 9.4 mVp filter output against 2/pi of the amplitude, within 2 %, on the rectifier
block bench (``benches/rectifier_block.sp``). Figures at 10 / 15 Hz.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - typical
     - slow_cold
     - fast_hot
   * - 24 nA steering source, 30 pF compensation (commit ef0f7ac)
     - ``signoff run signoff/fangm.toml``
     - -1.80 / -2.55
     - -2.38 / -3.38
     - -2.90 / -3.52
   * - 1: long power-down clamp on the midpoint sink's reference (kept, commit 52dd41a)
     - block bench at each corner
     - -1.76 / -2.50
     - -2.40 / -3.38
     - -2.01 / -2.66
   * - 2: compensation 15 pF, sinking mirror gates halved (not kept: 49.7 degrees)
     - block bench at each corner
     - -1.37 / -1.87
     - -1.82 / -2.38
     - -1.85 / -2.35
   * - 3: the same with cascodes on the sourcing output pair (not kept)
     - block bench at each corner
     - -1.31 / -1.79
     - -1.73 / -2.29
     - -1.77 / -2.26
   * - 4: steering source and tail cascoded, 30 pF, both mirrors halved, pedestal cascoded
       (commit 65e31d7, not kept)
     - ``signoff run signoff/fangm.toml``
     - +0.03 / -0.17
     - -0.19 / -0.31
     - -0.13 / -0.53

Attempt 4 meets both rows at every corner, with 57 to 63 degrees of loop margin, but with it the
whole channel's operating point could not be solved for ``band`` at slow_cold and only to gmin
5e-14 at fast_hot, and ``thd_2v0`` rose to 0.98 % (``doc/failures.rst``, rectifier stall at each
zero crossing). The kept design is attempt 1's; its figures from the sign-off run are in the
README. The 89 mVp rows are met throughout (-0.88 to -1.15 % at ef0f7ac).

rectifier_thd_added (missed)
----------------------------
THD of the filter output with the rectifier attached less the filter's own, 105 mVp at the filter
input, 10 Hz, 2.0 V, at 0 and 70 C; at most 0.5 %. ``benches/rectifier_thd.sp``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Worst of the six points
   * - First cut (class-B output pair driven by the amplifier)
     - whole channel, ``thd`` bench
     - about 2.5 % (filter output 2.6 % against 0.13 % alone)
   * - 1: crossover on a small steering node (commit a227c4b)
     - block bench, tt, 2.0 V, 0 C only
     - 0.23 % at the one point run
   * - 2: 24 nA steering, 30 pF, long catch diodes (commit ef0f7ac)
     - ``signoff run signoff/fangm.toml``
     - 0.519 % at fast_hot, 0 C (0.13 to 0.52 % over the six)
   * - 3: steering source cascoded (commit 65e31d7, not kept)
     - ``signoff run signoff/fangm.toml``
     - 0.574 % at slow_cold, 0 C (0.20 to 0.57 % over the six)
   * - 3b: the same with the steering cascode a third as wide (not kept)
     - block bench at slow_cold and fast_hot
     - 0.576 % at slow_cold, 0 C
   * - long clamp on the midpoint sink's reference (kept, commit 52dd41a)
     - ``signoff run signoff/fangm.toml``
     - 0.519 % at fast_hot, 0 C (0.13 to 0.52 % over the six)

Best figure: 0.519 %, at commit ef0f7ac. The remaining cause is the kick at each zero crossing of
a large tone (``doc/failures.rst``, crossover kick at large signal): the filter output steps by
0.7 to 0.85 mV at each crossing, which puts mostly third harmonic on it. The specification's own
row on THD, ``thd_2v0`` on the whole channel, is met at every point.

crossings:preamp_tau:slow_hot (missed, three attempts)
-----------------------------------------------------
The preamp's feedback time constant with Cf reads 4.49 s settled and 3.32 s right after release at
the slow_hot crossing (ss, 2.0 V, 70 C, passives high), and 1.05 s after release at
fast_hot_low_supply, against 1 to 3 s (``doc/crossings.rst``). The largest figure over the corners
and crossings is 4.3 times the smallest, where the window allows 3.

We read the operating point and the small-signal transfer of the ``preamp_tau`` deck at commit
3fe81fc, on copies of the deck that signoff writes, with probes added (schematic):

.. list-table::
   :header-rows: 1

   * - Quantity
     - slow_cold
     - slow_hot
     - fast_hot_low_supply
   * - current in the preamp's bias diode, nA
     - 8.52
     - 7.76
     - 9.46
   * - divide current, nA
     - 0.265
     - 0.252
     - 0.309
   * - n stack current at its top and its bottom, pA
     - 83.5, 83.5
     - 79.2, 69.4
     - 91.0, 81.2
   * - clear sink leakage into gate_r through the hold switch, pA
     - 0.02
     - 3.1
     - 30.1
   * - replica drain junction, out to gate_r, pA
     - 0.02
     - 7.1
     - 4.7
   * - replica channel current, pA
     - 83.5
     - 76.3
     - 117.5
   * - replica Vsg, which is its Vsd, mV
     - 383
     - 91
     - 36
   * - gate_r above vss, mV
     - 113
     - 530
     - 583
   * - out less sum, mV
     - 0.0
     - 6.9
     - 1.3
   * - conductance of the unit next to out and next to sum, pS
     - 0.82, 0.82
     - 0.71, 0.62
     - 1.37, 1.34
   * - one f1 to f3 diffusion into its n-well, pS
     - 1.6e-5
     - 0.058
     - 0.053
   * - one gate_pr switch diffusion into its p-well at gate_r, pS
     - 6.6e-5
     - 0.80
     - 0.80
   * - f1 against out at the low corner (0.75 for four equal units)
     - 0.750
     - 0.669
     - 0.697
   * - gate_pr against out at the low corner
     - 0.56
     - 0.99
     - 0.95
   * - time constant settled and after release, s
     - 2.63, 2.71
     - 4.49, 3.32
     - 1.18, 1.05

What the figures show:

- From slow_cold to slow_hot the units' conductance follows the replica's current per unit over UT
  (76 against 84 pA, 29.6 against 23.5 mV). That gives 1.25 of the ratio of 1.71 between 4.49 and
  2.63 s. The bias current from bias_ref (Vgs over res_xhigh_po) falls by 9 % from 0 to 70 C at ss.
- The rest is junction leakage at 70 C. Each inner node of the string carries two contacted
  diffusions that conduct 0.11 to 0.12 pS into the n-wells at vcm, a fifth of a unit, so the string
  is a lossy ladder: f1 follows out by 0.67 instead of 0.75, and a ladder of these conductances
  passes 1/1.47 of the current of four series units.
- The reset switch and its dummy put three nfet diffusions on sum, 1.3 pS each into the p-well at
  vcm at 70 C. They draw the amplifier's 0.22 mV offset between sum and plus through the string, so
  out sits 6.9 mV above sum and the unit next to sum runs 4.5 mV lower in Vsg.
- The switch diffusions on gate_pr conduct about 3.3 pS in all into p-wells at gate_r, against
  gate_pr's 1.84 pF, so at the low corner the gate follows out fully instead of by 0.54. With no DC
  across the units this moves their conductance little. gate_pr is still 8.9 mV below gate_r at the
  step, 31 ms after the late release, which is why slow_hot reads 3.32 s after release against
  4.49 s settled.
- At 70 C on fast silicon the error runs the other way. The clear sink (0.42/0.5) leaks 30 to 33 pA
  into gate_r, and the diode-connected replica runs at 32 to 40 mV of Vsg, about one UT of Vsd, so
  it passes only 0.66 to 0.74 of the saturation current that sets the units' conductance. Together
  the units conduct 1.9 to 2.4 times what the bottom of the n stack alone would set.

Each attempt below is a commit on branch ``preamp_tau``. Each was run with ``signoff sim
signoff/fangm.toml preamp_tau --corner C`` at the three corners (``benches/preamp.toml`` has no
``preamp_tau`` bench) and ``signoff sim benches/crossings.toml preamp_tau --corner NAME`` at the five
crossings, then with ``signoff sim benches/preamp.toml BENCH --corner C`` for ``preamp_wakeup``,
``preamp_noise`` and ``preamp_loop``, ``signoff sim signoff/fangm.toml BENCH --corner C`` for
``preamp_dc70``, ``gain``, ``preamp_ac`` and ``preamp_dc_tone`` at the three corners, and ``signoff sim
signoff/fangm.toml supply --corner typical``. All figures are from the schematic, ``gain`` with ota_bd
from its extracted layout.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
   * - main (3fe81fc)
     - string and replica in units of 0.84/1 with contacted diffusions, n stack 23 wide (72 pA)
   * - 1 (31c9127)
     - f1 to f3 drawn as uncontacted diffusions 0.3 um long; units of 0.84/2 in the feedback string,
       the lowpass string and the replica, whose fingers share their diffusions; clear sink of L = 4;
       a pull-down of eight divide units on gate_r, switched by rst; n stack 26 wide (81 pA)
   * - 2 (340b080)
     - attempt 1 with the lowpass string back at 0.84/1 and a wire estimate on the pull-down
   * - 3 (ea71c17)
     - attempt 2 with the feedback string and the replica in units of 0.42/1.5 and the n stack 27 wide
       (85 pA)

The reasons for the sizes are in the comments of each commit's ``cells/preamp.spice``. Units of 0.84/2
and 0.42/1.5 raise the replica's Vsg at 70 C on fast silicon to about 60 and 80 mV. The pull-down
brings gate_r below its level before rst falls, since units of 0.84/2 halve its slew. The n stack
width centres the figures in the window.

Time constant settled and after release, s:

.. list-table::
   :header-rows: 1

   * - Point
     - main
     - 1
     - 2
     - 3
   * - typical
     - 1.96, 1.87
     - 1.71, 1.59
     - 1.71, 1.59
     - 1.67, 1.66
   * - slow_cold
     - 2.63, 2.71
     - 2.34, 2.16
     - 2.34, 2.16
     - 2.50, 2.48
   * - fast_hot
     - 1.24, 1.16
     - 1.43, 1.27
     - 1.43, 1.27
     - 1.40, 1.30
   * - fast_hot_low_supply
     - 1.18, 1.05
     - 1.36, 1.12
     - 1.37, 1.12
     - **0.12**, 1.21
   * - fast_passives_high
     - 1.91, 1.74
     - 2.49, 2.21
     - 2.49, 2.20
     - 2.47, 2.23
   * - slow_passives_low
     - 1.47, 1.42
     - 1.35, 1.23
     - 1.35, 1.23
     - 1.50, 1.49
   * - slow_hot
     - **4.49**, **3.32**
     - 2.85, 2.29
     - 2.85, 2.29
     - 2.76, 2.55
   * - fast_cold
     - 1.32, 1.30
     - 1.14, 1.10
     - 1.14, 1.10
     - 1.10, 1.09

In attempt 3 the small-signal operating point at fast_hot_low_supply came out of gmin stepping in a
false state, with vcm at 1.00 V and out at 1.64 V, and reads 0.12 s. The transient at the same point
reads 1.21 s.

The other preamp rows at typical, slow_cold and fast_hot (``preamp_dc_70c`` and ``preamp_tone_dc`` run
at 70 C, the latter at 2.0 V):

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - main
     - 1
     - 2
     - 3
   * - preamp_wakeup_travel, mV (at most 2)
     - 0.18, 0.17, 0.46
     - 0.22, 0.19, 1.02
     - 0.15, 0.21, 0.77
     - 0.007, 0.25, 0.41
   * - preamp_plus_release, uV (within 30)
     - -13.2, -4.7, 18.9
     - 1.1, -4.8, **73.4**
     - -7.6, -5.8, **38.8**
     - -12.5, -6.4, 23.3
   * - preamp_filter_wakeup, mV (within 5)
     - 3.64, 1.90, 3.50
     - 3.63, 1.90, 3.56
     - 3.56, 1.87, 3.56
     - 3.41, 1.80, 3.31
   * - preamp_dc_70c, mV (within 10)
     - 2.55, 7.01, 0.35
     - 1.93, 4.65, 0.29
     - 1.99, 4.66, 0.34
     - 1.99, 4.52, 0.37
   * - preamp_tone_dc, mV (within 10)
     - 2.93, 0.16, 3.89
     - -6.00, -9.52, 1.40
     - -5.78, -9.28, 1.57
     - -7.49, **-11.01**, 0.00
   * - preamp_gain_8hz, dB (40.7 to 41.7)
     - 41.16, 40.94, 41.35
     - 41.16, 40.94, 41.35
     - 41.16, 40.94, 41.35
     - 41.15, 40.93, 41.35
   * - gain_8hz, dB (38.5 to 41.5)
     - 40.13, 39.17, 40.75
     - 40.13, 39.17, 40.75
     - 40.12, 39.17, 40.75
     - 40.12, 39.16, 40.75
   * - preamp_supply, nA, typical (at most 110)
     - 104.67
     - 104.68
     - 104.68
     - 104.68
   * - supply_current, nA, typical (at most 500)
     - 325.0
     - 325.0
     - 325.0
     - 325.0

In every case ``preamp_loop`` reads 78.7, 82.4 and 70.0 to 70.1 degrees at the three corners, and
``preamp_noise`` 1.57 to 1.62 uVrms at typical. Notes on the runs:

- ``signoff sim`` printed attempt 3's ``preamp_wakeup_travel`` at typical as not measured, taking
  0.0071 mV for a figure in the wrong unit. The waveform of out shows a travel of 7 uV.
- ``preamp_wakeup`` at fast_hot took about 25 and 18 minutes in attempts 1 and 2, against under a
  minute on main, with seven to eleven times as many time points.
- ``preamp_ac``'s output DC 200 ms after release, which no row holds, moved from -1.8 mV on main to
  -8.1 to -8.4 mV at typical in all three attempts, and in attempt 3 to -8.3 mV at fast_hot. In that
  deck out falls by about 9 mV in the 5 ms after the late release. This was not traced.

Before the attempts the sizes were chosen from runs of the ``preamp_tau`` deck alone on edited copies
of the netlist, at the eight points. Settled and after-release figures, smallest and largest:

- f1 to f3 uncontacted, on main: 0.96 to 3.31 s. The ladder loss went at the fast hot points too,
  and fast_hot_low_supply fell to 0.96 s after release.
- The same with a clear sink of L = 4: 1.08 to 3.45 s.
- The same with units of 0.42/1: 1.01 to 3.48 s. The narrow units conduct more than 0.84/1 at the
  same Vsg, and the replica's Vsg at fast_hot_low_supply fell from 36 to 24 mV.
- The same with units of 0.84/2 and no pull-down: 1.19 s to 9.6 s, the latter at slow_cold after
  release, where gate_pr was still 53 mV above gate_r at the late release.
- An off PMOS of 3840 or 7680 units beside the replica (gate and source on out) in place of longer
  units: slow_hot rose to 4.73 and 6.89 s settled.
- Units of 0.84/2 with the pull-down and the replica's fingers sharing their diffusions, n stack 23:
  1.19 to 3.25 s, the basis of attempt 1.
- Attempt 2 with units of 0.42/2: 1.10 to 2.97 s, slow_cold settled, where gate_r sat 40 mV above
  vss and the sink was in triode.
- Attempt 2 with units of 0.42/1.5, n stack 26: 1.13 to 2.87 s, the basis of attempt 3.

None of the attempts holds every preamp row, so ``cells/preamp.spice`` is left as on main (commit
1c0e233 restores it). The row's best figure stays 4.49 s settled at slow_hot on the kept design. The
attempts reached 2.85 s (attempts 1 and 2, not kept).

Why the window was not held:

- The time constant itself came within 1 to 3 s in every attempt, apart from attempt 3's false
  operating point, at a ratio of 2.5 to 2.6 between the largest and the smallest figure. The window's
  ratio of 3 is not the limit by itself.
- Most of that is set outside the preamp. Between slow_hot and fast_cold UT gives 1.26 (70 against
  0 C), the bias current from bias_ref 1.59 (12.3 against 7.8 nA) and Cf about 1.19 (MIM at 2.23
  against 1.78 fF/um2, less its edge), 2.38 together. That leaves a factor of 1.26 for every process
  and leakage effect in the string and its replica.
- Once the clear sink no longer leaks, the fast hot points come up only with the replica at a
  lower current density per W/L, which raises its Vsg. That costs gate area or slew. Units of 0.84/2
  double the gate area on the vcm wells and on gate_r, and plus kept 39 to 73 uV above vcm after
  release at fast_hot. Units of 0.42/1.5 have less gate area than main's but leave the sink about
  60 mV at slow_cold (2.50 s there), and 0.42/2 leave it 40 mV (2.97 s).
- Every new unit moved the string's rectification at 70 C and 2.0 V. ``preamp_tone_dc`` at ss went
  from +0.16 mV on main to -9.3 to -11.0 mV. We take this to be the balance of the gate share of
  0.54, which was set for contacted units of 0.84/1, but it was not traced further. A gate share set
  again for the new units would be a fourth change and was not tried.

band_high at fast_hot (stretch, missed, traced)
-----------------------------------------------
The upper band edge of the whole channel reads 24.1 Hz at fast_hot against the stretch window of
11 to 20 Hz (17.5 Hz typical, 13.2 Hz slow_cold), from ``.ac`` on the channel's operating point at
rest (band bench, sign-off run at 52dd41a). The model bench traced it. The rectifier's input loads
C1 of the bandpass differently at rest and while it rectifies, so the filter's response at rest is
not the one that the channel runs with. At typical the filter's gain at 8 Hz reads -0.27 dB at
rest and -1.03 dB in the gain bench's transient. The bandpass fitted to the model bench's multitone
transient puts the upper edge at 15.8 / 11.8 / 20.2 Hz and the lower edge at 0.50 / 0.36 / 0.66 Hz
at typical / slow_cold / fast_hot (model on the schematic with extracted ota_bd, ``signoff sim
signoff/fangm.toml model --corner C`` at 4845f85). In operation the upper edge is therefore 0.2 Hz
over the stretch window at fast_hot, not 4 Hz. No attempt was made on the filter, because the
binding rows that depend on the band (gain_8hz, the averaged-output rows) are met with margin at
every corner.

The row as measured, at rest, is out of reach of any change that scales the filter's g over C.
Its upper edge spans 24.1 / 13.2 = 1.83 over the corners, and the window spans 20 / 11 = 1.82, so
no centring fits both ends. It would take a filter whose transconductance tracks the MIM
capacitance over the corners more closely. In operation the span is 20.2 / 11.8 = 1.71, which a
scale of about 0.97 on g over C would bring inside the window.