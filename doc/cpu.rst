CPU time of the benches
=======================

This is a record, not a test. The figures are the time of each ngspice run (or each command
bench) from the times of its command and log files in ``build/signoff/fangm/spec``, during one
``signoff run signoff/fangm.toml`` at commit 52dd41a on this machine (8 cores). Each run is one
ngspice process on one thread and no more than eight ran side by side, so a run's time is close to
its CPU time; it can read a little high where runs shared a core. The whole-channel transients
integrate with gear at reltol 1e-4 (``benches/host.spice``).

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Seconds a run (typical, slow_cold, fast_hot)
   * - channel
     - three runs of 25 s, whole channel (zero input, 0.1 and 0.95 mVp); again at 1.8 V for
       ``low_supply`` at typical and slow_cold
     - 801, 739, 805; 705 and 732 at 1.8 V
   * - function
     - two runs of 25 s, whole channel, typical only
     - 468
   * - wakeup
     - 25 s at zero input, whole channel
     - 119, 113, 133
   * - rectifier_block
     - 25 s at zero input and four tones of 0.8 to 1.6 s; filter, rectifier, averager
     - 228, 232, 247
   * - thd
     - 2.0 s, whole channel, at 0 C and at 70 C
     - 184 and 187, 189 and 197, 161 and 175
   * - noise, band
     - settling transient, then Newton down the gmin continuation, whole channel
     - noise 157 (typical only); band 136, 114, 41
   * - stability
     - settling transients and loop gains of preamp, averager and rectifier
     - 116, 169, 126
   * - rectifier_rest, rectifier_coupling, rectifier_thd
     - block transients
     - 64 to 120 each
   * - gain
     - 2.0 s, whole channel
     - 69, 63, 70
   * - mismatch
     - 30 samples of three short block benches
     - 32 to 71 s a sample, 1421 s in all
   * - the other block benches
     - short block transients
     - 1 to 50 each

A 25 s run of the whole channel takes about 115 to 135 s at zero input and 230 to 270 s with a
tone, so the ``channel`` (three runs) and ``function`` (two runs) benches exceed the 4 CPU minutes
planned for a bench; ``wakeup`` (one run) is within it. That stands in ``signoff/pending`` as
``cpu_time_25s``.

That ``signoff run`` took 1530 s (25.5 minutes) of wall time and 168 CPU minutes (user and system).
The channel bench at typical and slow_cold sets its length. Earlier runs of the same configuration
took 30 to 45 minutes while other simulations shared the machine.
