Design review
=============

The plan was reviewed before design by reading the requirements and the plan only, working concrete
cases by hand from the kit's model files. A second reading of the plan added cases 10 to 12. Each
finding below names the failing case, its severity, the fix taken into the design and the test or run
that covers it. Status gives the latest figure and whether the finding is closed or still open.
Unless a status names another run, its figures come from ``signoff run signoff/fangm.toml`` at commit
92742ac, on the schematic with ota_bd from its extracted layout; the mismatch figures of finding 4
come from the model fed by block benches.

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
     - Closed: the coupling node sits -0.039 / -0.061 / -0.027 mV from vref at 70 C at typical / slow_cold / fast_hot after 25 s at rest (row ``coupling_offset_70c``); ``average_0p1`` reads -3.4 / -6.1 / -3.0 % at typical / slow_cold / fast_hot and ``wakeup_average`` -0.07 / +0.18 / -0.19 mV
   * - 2
     - Averager leakage against picoampere branches drifts out by 5 to 6 mV (fast_hot, no input)
     - major
     - Cavg 150 pF with 30 pS; divided branches in PMOS; precharge switch as a T whose junction sees out
     - ``averager_offset`` block bench at fast_hot in both modes; ``wakeup_average`` at fast_hot
     - Closed: the normal-mode level moves -0.138 / -0.109 / -0.133 mV against fast mode at 70 C at typical / slow_cold / fast_hot, with the block driven by the rectifier at rest (row ``averager_leakage_70c``), and ``wakeup_average`` reads -0.07 / +0.18 / -0.19 mV
   * - 3
     - Preamp unstable in unity feedback during precharge
     - blocker
     - 10 to 20 kHz gain-bandwidth in run; the second stage is boosted during rst
     - ``stability`` bench, ``preamp_pm_deg`` (worse of run and precharge)
     - Closed: 78.7 / 82.4 / 70.0 degrees at typical / slow_cold / fast_hot, the worse of run and precharge (``preamp_stability``)
   * - 4
     - Systematic rectifier offset left out of the mismatch budget
     - major
     - Systematic offset of 0.1 mV or less; about 3000 um2 per input device
     - ``rectifier_dc`` block bench at each corner; ``average_0p1_mismatch`` (model)
     - Closed on the schematic: +0.048 / +0.045 / +0.054 mV systematic at typical / slow_cold / fast_hot (row ``rectifier_offset``); over its 30 mismatch samples the model, which leaves out the filter's offset, gives -14.8 to 2.1 % at 0.1 mVp and -4.2 to 5.1 % at 0.95 mVp, and one-off whole-channel runs under mismatch read down to -23.3 % at 0.1 mVp (``doc/datasheet.rst``)
   * - 5
     - Preamp DC error at 70 C breaks THD
     - major
     - Isolated p-well rst switch; pseudo-resistor wells on out
     - ``preamp_dc70`` block bench; ``thd_2v0`` after the preamp DC has settled
     - Closed: +2.55 / +7.01 / +0.35 mV at 70 C (row ``preamp_dc_70c``); ``thd_2v0`` reads 0.64 to 0.89 % over its six points
   * - 6
     - vcm noise and settling at the preamp input
     - blocker
     - vcm reaches the preamp through a 20 pF pseudo-resistor low-pass, bypassed during rst; capacitor nodes precharge from vref
     - ``input_noise`` with bias_ref in the ``.noise`` run; ``wakeup_filter`` at slow_cold
     - Closed: 2.23 uVrms at typical from ``.noise`` on the whole channel with bias_ref; ``wakeup_filter`` reads 3.47 / 1.82 / 3.15 mV at typical / slow_cold / fast_hot
   * - 7
     - Start-up fights the power-down clamps
     - blocker
     - pd opens the start-up injector and its sense branch
     - ``powerdown_current`` at fast_hot; ``reference_startup`` from pd release
     - Closed: 0.60 nA in power-down at fast_hot; the reference reads 1.00 / 1.00 / 1.00 of its settled value 5 ms after a supply ramp and a pd release
   * - 8
     - gmin of 1e-15 moves the coupling node by 0.6 mV
     - major
     - gmin 1e-17 and abstol 1e-16 on every bench; zero-bias junctions on high-impedance nodes
     - Recorded run of ``channel`` at typical with gmin and abstol ten times lower
     - Closed: the ``channel`` bench at typical with gmin 1e-18 and abstol 1e-17 moved no figure by more than 0.003 percentage points (``doc/gmin_record.rst``, ``make gmin-record``)
   * - 9
     - Class-B crossover needs 70 dB of amplifier gain
     - minor
     - Rectifier amplifier gain of 70 dB or more
     - ``rectifier_dc`` block bench prints the dead zone at each corner
     - Closed: 0.043 / 0.034 / 0.045 mV at typical / slow_cold / fast_hot (row ``rectifier_dead_zone``, 0.2 mV)
   * - 10
     - The filter's own offset steps onto the coupling node at release and decays for minutes
     - major
     - Coupling pseudo-resistor biased for a time constant of 2 to 5 s with Cc at every corner
     - ``rectifier_coupling`` block bench prints the time constant at each corner
     - Closed: 3.26 / 3.60 / 3.36 s at typical / slow_cold / fast_hot with Cc of 20 pF (row ``coupling_time_constant``). Under mismatch the step is larger, about 31 mV rms, and takes 15 to 20 s to return (row 19)
   * - 11
     - Release during motion leaves up to 105 mV of DC on the preamp output
     - major
     - Feedback pseudo-resistor biased for a time constant of 1 to 3 s with Cf at every corner
     - ``preamp_ac`` block bench prints the time constant; ``thd`` releases with the signal present
     - Closed at the corners: 1.96 / 2.63 / 1.24 s settled and 1.87 / 2.71 / 1.16 s after release (rows ``preamp_feedback_tau``, ``_release``). Open at the slow_hot crossing: 4.49 s, after three attempts that each missed another preamp row (``crossings:preamp_tau:slow_hot`` in ``signoff/pending``, ``doc/attempts.rst``)
   * - 12
     - Untrimmed offset can take out below vref, outside the range given to the ADC
     - major
     - A fixed pedestal current into Rout holds zero-input out about 10 mV above vref
     - ``rectifier_dc`` prints the pedestal; ``channel`` prints the zero-input level at each corner
     - Closed: over 30 mismatch samples zero-input out sits 3.2 to 54.2 mV above vref (row ``mismatch_zero_level``, model), with a 30 mV pedestal
   * - 13
     - Precharging Cavg by following in fast mode can't finish in 20 ms
     - blocker
     - rst ties Cavg to the averager's own input, which Rout holds at the zero-input level
     - ``wakeup_average`` from power-up at every corner; ``averager_wakeup`` block bench
     - Closed: block drift -0.08 / +0.14 / -0.18 mV (``averager_wakeup``); whole channel -0.07 / +0.18 / -0.19 mV (``wakeup_average``) at typical / slow_cold / fast_hot
   * - 14
     - The averager's divider can sink only 54 times its replica current
     - blocker
     - NMOS divider units one replica Vgs above a dump node; a two-stage dump follower holds dump at Cavg
     - ``averager_mean`` block bench (89 and 113 mVp at 10 and 15 Hz), step time constants, ripple
     - Closed: worst mean error -0.30 / -0.09 / -0.48 %, time constants 4.3 / 6.5 / 3.1 s up and 4.5 / 6.7 / 3.1 s down, ripple 0.20 / 0.18 / 0.27 mVpp at typical / slow_cold / fast_hot
   * - 15
     - Cancelling the temperature coefficient alone leaves gain_8hz at 37.6 dB at slow_cold
     - blocker
     - Vgs-over-R bias for the filter; preamp at 41.2 dB; C1 trimmed for the extracted ota_bd; the rectifier no longer loads the filter output
     - ``gain`` prints the preamp's and the filter's own 8 Hz gain beside the channel's
     - Closed on the schematic with the extracted ota_bd: 40.13 / 39.17 / 40.75 dB (preamp 41.16 / 40.94 / 41.35 dB) at typical / slow_cold / fast_hot, at least 0.67 dB inside the limits
   * - 16
     - A 40-unit PMOS feedback string rectifies about as much as the NMOS one
     - major
     - Four PMOS units with wells at vcm; their gate follows out by 0.54, which balances the outer units
     - ``preamp_tone_dc`` at 0.95 mVp, 70 C and 2.0 V from power-up; ``thd_2v0``
     - Closed for the DC: +2.9 / +0.2 / +3.9 mV at typical / slow_cold / fast_hot (row ``preamp_tone_dc``)
   * - 17
     - An averager time constant of 4 to 6 s can't hold over the corners
     - major
     - Own rows of 3 to 7 s; division 1:430; settling carried per corner in the error budget
     - ``averager_mean`` step time constants at every corner; crossing runs
     - Closed: 3.1 to 6.5 s up and 3.1 to 6.7 s down at the corners, 3.3 to 5.7 s at the crossings (``doc/crossings.rst``)
   * - 18
     - The coupling node is pumped off its level by the signal
     - major
     - A coupling pseudo-resistor whose gate follows half the signal through a replica on the midpoint of Rin
     - ``coupling_shift_0p1``, ``coupling_shift_0p95`` on the rectifier block bench; coupling node saved in the channel benches
     - Closed: +0.006 / -0.013 / +0.013 mV at 9.4 mVp and +0.343 / +0.097 / +0.040 mV at 89 mVp at typical / slow_cold / fast_hot on the block bench; the whole channel's coupling node is saved and printed by ``channel``
   * - 19
     - Model's mismatch range, wake-up and pedestal read as the part's; loads on out and vref unstated
     - major
     - Datasheet and README give the conditions and loads
     - One-off whole-channel runs under mismatch
     - Documents mended; no bench runs the channel under mismatch
