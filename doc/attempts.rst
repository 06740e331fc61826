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

crossing_preamp_tau (missed, not attempted)
-------------------------------------------
The preamp's feedback time constant with Cf reads 4.49 s settled and 3.32 s right after release at
the slow_hot crossing (ss, 2.0 V, 70 C, passives high), against the 1 to 3 s that the preamp's own
row holds at the three corners (``doc/crossings.rst``). No attempt has been made on it yet.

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