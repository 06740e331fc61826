Design review
=============

The plan was reviewed before design by reading the requirements and the plan only, working concrete
cases by hand from the kit's model files. A second reading of the plan added cases 10 to 12. Each
finding below names the failing case, its severity, the fix taken into the design and the test or run
that covers it. Status gives the latest figure and whether the finding is closed or still open.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Coupling-node leakage at 70 C shifts the rectifier input by 5 to 12 mV (fast_hot, 0.1 mVp)
     - blocker
     - No reverse-biased junction on the coupling node; isolated p-well rst switch and pseudo-resistor at vref
     - ``rectifier_coupling`` block bench at fast_hot; ``average_0p1`` and ``wakeup_average`` at fast_hot
     - Open. The coupling-node DC offset at 70 C has no block bench yet. At fast_hot ``average_0p1`` reads -21.9 % (missed, mostly for the rectifier's dead zone) and ``wakeup_average`` -2.76 mV (met)
   * - 2
     - Averager leakage against picoampere branches drifts out by 5 to 6 mV (fast_hot, no input)
     - major
     - Cavg 150 pF with 30 pS; divided branches in PMOS; precharge switch as a T whose junction sees out
     - ``averager_offset`` block bench at fast_hot in both modes; ``wakeup_average`` at fast_hot
     - Closed: the normal-mode level moves -0.056 mV against fast mode at fast_hot and 70 C (about 1.7 fA on Cavg), row ``averager_leakage_70c``, and ``wakeup_average`` reads -2.76 mV at fast_hot
   * - 3
     - Preamp unstable in unity feedback during precharge
     - blocker
     - 10 to 20 kHz gain-bandwidth in run; the second stage is boosted during rst
     - ``stability`` bench, ``preamp_pm_deg`` (worse of run and precharge)
     - Closed: 75 / 72 / 74 degrees at typical / slow_cold / fast_hot, the worse of run and precharge
   * - 4
     - Systematic rectifier offset left out of the mismatch budget
     - major
     - Systematic offset of 0.1 mV or less; about 3000 um2 per input device
     - ``rectifier_dc`` block bench at each corner; ``average_0p1_mismatch`` (model)
     - Open: -0.84 / -1.14 / -0.73 mV systematic at typical / slow_cold / fast_hot, row ``rectifier_offset``; the mismatch run is not built
   * - 5
     - Preamp DC error at 70 C breaks THD
     - major
     - Isolated p-well rst switch; pseudo-resistor wells on out
     - ``preamp_dc70`` block bench; ``thd_2v0`` after the preamp DC has settled
     - Closed for the DC: -2.3 / -1.9 / -2.6 mV at 70 C, row ``preamp_dc_70c``. ``thd_2v0`` is still missed, for the rectifier's crossover kick
   * - 6
     - vcm noise and settling at the preamp input
     - blocker
     - vcm reaches the preamp through a 20 pF pseudo-resistor low-pass, bypassed during rst; capacitor nodes precharge from vref
     - ``input_noise`` with bias_ref in the ``.noise`` run; ``wakeup_filter`` at slow_cold
     - Closed for the noise: 2.0 uVrms at typical with bias_ref in the ``.noise`` run of the front end. ``wakeup_filter`` still reads 9.3 mV at slow_cold (missed at every corner, cause not yet traced)
   * - 7
     - Start-up fights the power-down clamps
     - blocker
     - pd opens the start-up injector and its sense branch
     - ``powerdown_current`` at fast_hot; ``reference_startup`` from pd release
     - Closed: 0.47 nA in power-down at fast_hot; the reference reads 1.00 of its settled value 5 ms after a supply ramp and after a pd release at every corner
   * - 8
     - gmin of 1e-15 moves the coupling node by 0.6 mV
     - major
     - gmin 1e-17 and abstol 1e-16 on every bench; zero-bias junctions on high-impedance nodes
     - Recorded run of ``channel`` at typical with gmin and abstol ten times lower
     - Open: the run with gmin and abstol ten times lower has not been recorded
   * - 9
     - Class-B crossover needs 70 dB of amplifier gain
     - minor
     - Rectifier amplifier gain of 70 dB or more
     - ``rectifier_dc`` block bench prints the dead zone at each corner
     - Open: 1.47 / 2.10 / 1.11 mV at typical / slow_cold / fast_hot, row ``rectifier_dead_zone``
   * - 10
     - The filter's own offset steps onto the coupling node at release and decays for minutes
     - major
     - Coupling pseudo-resistor biased for a time constant of 2 to 5 s with Cc at every corner
     - ``rectifier_coupling`` block bench prints the time constant at each corner
     - Closed on the block bench: 3.67 / 4.22 / 2.76 s at typical / slow_cold / fast_hot with Cc of 20 pF, row ``coupling_time_constant``
   * - 11
     - Release during motion leaves up to 105 mV of DC on the preamp output
     - major
     - Feedback pseudo-resistor biased for a time constant of 1 to 3 s with Cf at every corner
     - ``preamp_ac`` block bench prints the time constant; ``thd`` releases with the signal present
     - Open at fast_hot: the feedback time constant is 1.4 / 1.9 / 0.09 s at typical / slow_cold / fast_hot (block AC runs outside CI). The ``thd`` bench keeps the tone on through precharge and releases at its peak
   * - 12
     - Untrimmed offset can take out below vref, outside the range given to the ADC
     - major
     - A fixed pedestal current into Rout holds zero-input out about 10 mV above vref
     - ``rectifier_dc`` prints the pedestal; ``channel`` prints the zero-input level at each corner
     - Closed at the corners: zero-input out sits 11.6 / 8.8 / 13.8 mV above vref at typical / slow_cold / fast_hot (``rectifier_dc``). Under mismatch it is open, because the mismatch model is not built
   * - 13
     - Precharging Cavg by following in fast mode can't finish in 20 ms
     - blocker
     - rst ties Cavg to the averager's own input, which Rout holds at the zero-input level
     - ``wakeup_average`` from power-up at every corner; ``averager_wakeup`` block bench
     - Closed on the block bench: drift +0.08 / -0.27 / -0.31 mV at typical / slow_cold / fast_hot (``averager_wakeup``); whole channel -0.10 mV at typical and +0.15 mV at slow_cold (``wakeup``)
   * - 14
     - The averager's divider can sink only 54 times its replica current
     - blocker
     - NMOS divider units one replica Vgs above a dump node; a two-stage dump follower holds dump at Cavg
     - ``averager_mean`` block bench (89 and 113 mVp at 10 and 15 Hz), step time constants, ripple
     - Closed: worst mean error -0.38 / -0.19 / -0.73 %, time constants 4.3 to 4.5 / 6.5 to 6.7 / 3.2 to 3.3 s, ripple 0.20 / 0.18 / 0.25 mVpp
   * - 15
     - Cancelling the temperature coefficient alone leaves gain_8hz at 37.6 dB at slow_cold
     - blocker
     - Vgs-over-R bias for the filter; preamp at 41.2 dB; C1 trimmed for the extracted ota_bd; the rectifier no longer loads the filter output
     - ``gain`` prints the preamp's and the filter's own 8 Hz gain beside the channel's
     - Closed on the schematic with the extracted ota_bd: 40.24 / 39.29 / 40.84 dB (preamp 41.16 / 40.94 / 41.35 dB, filter -0.92 / -1.65 / -0.51 dB), at least 0.66 dB inside the limits
   * - 16
     - A 40-unit PMOS feedback string rectifies about as much as the NMOS one
     - major
     - Four PMOS units with wells at vcm; their gate follows out by 0.54, which balances the outer units
     - ``preamp_tone_dc`` at 0.95 mVp, 70 C and 2.0 V from power-up; ``thd_2v0``
     - Closed for the DC: +2.9 / +0.2 / +3.9 mV (row ``preamp_tone_dc``)
   * - 17
     - An averager time constant of 4 to 6 s can't hold over the corners
     - major
     - Own rows of 3 to 7 s; division 1:430; settling carried per corner in the error budget
     - ``averager_mean`` step time constants at every corner; crossing runs
     - Closed: 3.2 to 6.7 s at the corners, 3.4 to 5.8 s at the crossings (``doc/crossings.rst``)
   * - 18
     - The coupling node is pumped off its level by the signal
     - major
     - A coupling pseudo-resistor whose gate follows half the signal through a replica on the midpoint of Rin
     - ``coupling_shift_0p1``, ``coupling_shift_0p95`` on the rectifier block bench; coupling node saved in the channel benches
     - Open: the shifts meet on the block bench, but in the whole channel at zero input the coupling node climbs 126 mV above vref within 10 s at typical (``function``)
