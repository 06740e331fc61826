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
``cpu:tone_run_25s`` (so named since; the zero-input runs are cheaper now, as below).

That ``signoff run`` took 1530 s (25.5 minutes) of wall time and 168 CPU minutes (user and system).
The channel bench at typical and slow_cold sets its length. Earlier runs of the same configuration
took 30 to 45 minutes while other simulations shared the machine.

Steps of the 25 s runs
----------------------

Since commit 6191f92 the zero-input run of ``channel``, ``function`` and ``wakeup`` may step up to
10 ms (``tran 1m 25.03 0 10m uic`` in ``channel``). Every run with a tone keeps 1 ms steps and is
unchanged, as is ``.option method=gear reltol=1e-4`` in ``benches/host.spice``. A zero-input run
now takes 20 to 45 s in place of 110 to 190 s, while a tone run still takes 230 to 450 s. From the
run times below, the ``channel`` bench is about 14 % cheaper, ``function`` about 25 % and
``wakeup`` about 77 %. No integration option we tried made a tone run cheaper without moving its
figures, so the tone runs, which carry most of the time, take as long as before.

Where the time goes
~~~~~~~~~~~~~~~~~~~
We timed each step on a proxy first: the ``channel`` deck of ``signoff sim signoff/fangm.toml
channel --corner typical --out build/cpu_base_typical`` at commit 39253a7 (models of tt, 2.8 V,
27 C, ota_bd from its extraction), cut to one run of 5.03 s at 0.95 mVp with ``rusage all`` at its
end, run as ``ngspice -b`` with the start-up file that signoff writes. The zero-input proxy is the
same run at zero amplitude. The unchanged tone proxy spends its time as follows:

- 46,389 Newton iterations over 12,998 timepoints, of which 2,805 were rejected, on 2,625
  equations;
- 71 % of the time in device evaluation, 12 % in LU factorization, 5 % in the solves and 6 % in the
  truncation-error estimate;
- between crossovers every step sits at the 1 ms limit and takes two or three iterations;
- each class-B crossover of the rectifier costs about 60 timepoints of 2 to 100 us and about 290
  iterations, which makes about two thirds of the iterations of a 25 s run at 0.95 mVp;
- a Newton solution that fails costs 100 iterations before the step is cut, because ngspice raises
  any iteration limit below 100 to 100.

A 25 s run at zero input took 57,885 iterations, 7,864 of them in the first 100 ms (power-up,
precharge and release), and the rest at the 1 ms limit.

Proxy CPU times moved by up to 35 % with the load from other simulations on the machine (64 to
86 s for the same 46,389 iterations), so the iteration count is the measure we compared.

Steps tried
~~~~~~~~~~~
Each step below changes only the ``.option`` line or the ``tran`` line of the proxy. The shifts are
the proxy's filter amplitude over its last 20 cycles and out at 5.03 s, against the unchanged proxy.

.. list-table::
   :header-rows: 1

   * - Step (tone proxy unless marked zero input)
     - Iterations
     - Timepoints
     - CPU s
     - Filter amplitude, out
     - Result
   * - none (gear, reltol 1e-4, 1 ms)
     - 46,389
     - 12,998 (2,805 rejected)
     - 64 to 86
     - 88.8437 mV, 666.958 mV
     - reference
   * - ``klu``
     - 54,943
     - 13,220 (2,850 rejected)
     - 97
     - +0.0002 mV, +0.0004 mV
     - not kept; 18 % more iterations, also at 90 degrees of tone phase (54,961 against 46,588)
   * - ``bypass=1``
     - 42,038
     - 12,878 (2,770 rejected)
     - 59
     - -0.530 mV, -0.224 mV
     - not kept; it skips devices whose voltages moved by less than reltol of their bias, which
       lowered the filter amplitude by 0.6 %
   * - ``trtol`` 1, 3, 12, 20
     - 74,820; 57,483; 48,599; 54,675
     - 21,440; 16,175; 11,407; 10,249
     - 161; 102; 73; 100
     - within 0.006 mV, 0.005 mV
     - not kept
   * - ``chgtol`` 1e-15, 1e-13, 1e-12
     - 110,488; 48,116; 66,865
     - 17,637; 9,392; 7,771
     - 178; 75; 124
     - within 0.008 mV, 0.012 mV
     - not kept; fewer timepoints through a crossover, but each needs more Newton iterations
   * - ``maxord`` 1, 3
     - 207,089; 47,082
     - 62,803; 12,970
     - 286; 72
     - -0.873 mV, -0.356 mV; -0.001 mV, 0 mV
     - not kept
   * - ``itl4`` 5, 20, 50; ``oldlimit``; ``pivrel=0.01``
     - 46,389
     - 12,998 (2,805 rejected)
     - 64 to 82
     - identical
     - no effect
   * - ``pivrel=0.1``; ``vntol`` 1e-5, 1e-4
     - 46,904; 45,827; 45,201
     - 13,029; 12,975; 13,012
     - 68; 87; 73
     - within 0.001 mV, 0.0004 mV
     - not kept; under 3 %
   * - ``reltol=3e-4 trtol=2.333`` (Newton three times looser, same truncation tolerance); with
       ``chgtol=1e-13``; ``reltol=2e-4``
     - 41,071; 42,298; 44,885
     - 12,931; 9,394; 10,937
     - 85; 78; 93
     - within 0.002 mV, 0.003 mV
     - not kept; at most 11 % for a looser Newton, which is what let a false state through at 1e-3
   * - max step 0.5 ms
     - 52,692
     - 17,173
     - 79
     - +0.042 mV, +0.045 mV
     - not kept
   * - max step 2 ms; with ``maxord`` 3 or 4
     - 59,010; 58,758; 60,008
     - 11,522; 11,519; 11,568
     - 123; 100; 91
     - -0.147 mV, -0.153 mV
     - not kept; the filter amplitude read from the stored points and out both fall
   * - zero input, unchanged
     - 17,785
     - 6,748 (517 rejected)
     - 33
     - out 629.525 mV
     - reference
   * - zero input, max step 4, 10, 25 ms
     - 10,428; 8,986; 8,897
     - 3,028; 2,290; 2,009
     - 23; 15; 15
     - out within 0.0014 mV
     - 10 ms kept; 25 ms saved only 1 % more

A larger step limit also reaches the precharge. The state at release moves as soon as the limit
exceeds 1 ms, because the precharge from 1 to 21 ms then takes 2 ms steps: at
slow_cold out at release reads 522.577 mV with 0.2 ms steps, 522.610 mV with 1 ms and 522.650 mV
with 2 ms or more (100 ms runs of the ``wakeup`` deck). That step error of the 1 ms runs themselves
is as large as the shifts of ``wakeup`` below, and it is gone from out by 25 s.

Figures of the kept step
~~~~~~~~~~~~~~~~~~~~~~~~
Every run below is the schematic with ota_bd from its extracted layout. Each table cell gives the
figure before and after. The figures before come from these commands at commit 39253a7, and those
after from the same commands at commit 6191f92 with ``cpu_zero`` in place of ``cpu_base``:

- ``signoff sim -j 1 signoff/fangm.toml channel --corner CORNER --out build/cpu_base_CORNER`` for
  each corner, which also runs ``low_supply`` at 1.8 V;
- ``signoff sim -j 1 signoff/fangm.toml wakeup --corner typical,slow_cold,fast_hot --out
  build/cpu_base_wakeup``;
- ``signoff sim -j 1 signoff/fangm.toml function --corner typical --out build/cpu_base_function``.

The tone runs of the two commits wrote byte-identical waveform files, so every filter amplitude and
ripple is unchanged and only the zero-input level moves the figures.

.. list-table:: channel
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - ``out_zero_mv``
     - 629.174 / 629.174
     - 522.439 / 522.440
     - 730.869 / 730.869
   * - ``out_0p1_mv``
     - 5.8910 / 5.8913
     - 4.9857 / 4.9850
     - 6.4807 / 6.4804
   * - ``error_0p1_pct``
     - -3.4453 / -3.4411
     - -6.0682 / -6.0809
     - -3.0265 / -3.0304
   * - ``out_0p95_mv``
     - 55.4511 / 55.4513
     - 47.2542 / 47.2536
     - 60.8159 / 60.8156
   * - ``error_0p95_pct``
     - -2.0163 / -2.0159
     - -4.1049 / -4.1063
     - -1.7754 / -1.7758
   * - ``out_zero_mv`` at 1.8 V
     - 558.750 / 558.749
     - 507.896 / 507.897
     - 636.326 / 636.327
   * - ``out_0p1_mv`` at 1.8 V
     - 5.7896 / 5.7900
     - 4.9587 / 4.9572
     - 6.3065 / 6.3061
   * - ``error_0p1_pct`` at 1.8 V
     - -3.6587 / -3.6519
     - -6.1729 / -6.2008
     - -3.8100 / -3.8154
   * - ``out_0p95_mv`` at 1.8 V
     - 54.5507 / 54.5511
     - 46.9393 / 46.9378
     - 59.5782 / 59.5779
   * - ``error_0p95_pct`` at 1.8 V
     - -2.3965 / -2.3958
     - -4.3609 / -4.3639
     - -2.0187 / -2.0193

.. list-table:: wakeup and function
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - ``wakeup.filter_step_mv``
     - 3.4425 / 3.4684
     - 1.8263 / 1.8192
     - 3.1818 / 3.1490
   * - ``wakeup.average_drift_mv``
     - -0.0745 / -0.0728
     - 0.1453 / 0.1772
     - -0.1871 / -0.1882
   * - ``function.out_zero_mv``
     - 629.174 / 629.174
     -
     -
   * - ``function.out_mv``
     - 17.7385 / 17.7387
     -
     -
   * - ``function.error_pct``
     - -2.5155 / -2.5141
     -
     -

The largest moves are 0.028 percentage points (``error_0p1_pct`` at slow_cold and 1.8 V), 0.0015 mV
of out and 0.033 mV of the ``wakeup`` figures, all within the 0.1 points and 0.05 mV that we set
for a change of integration. The coupling-node shifts, which also subtract the zero-input run, move
by at most 0.0009 mV.

CPU time of a run
~~~~~~~~~~~~~~~~~
Seconds of each 25 s run, from the times its files were written in the run folders above. The
machine carried other simulations, so a run's time can read 20 % high, and the tone runs, which
computed the same waveforms before and after, show how far.

.. list-table::
   :header-rows: 1

   * - Run
     - Before (39253a7)
     - After (6191f92)
   * - zero input, ``channel`` at 2.8 and 1.8 V, three corners
     - 123 to 187
     - 20 to 33
   * - zero input, ``wakeup``, three corners
     - 139 to 190
     - 34 to 38
   * - zero input, ``function``
     - 163
     - 30
   * - 0.1 mVp, ``channel``, six runs
     - 268 to 275
     - 256 to 327 (same run)
   * - 0.95 mVp, ``channel``, six runs
     - 330 to 430
     - 383 to 447 (same run)
   * - 0.3 mVp, ``function``
     - 320
     - 341 (same run)

The zero-input run of the ``wakeup`` deck at typical, run by hand from both commits' decks three
times over under the changing load, took 186, 110 and 159 s (57,885 iterations) at 1 ms and 45, 39
and 26 s (12,999 iterations) at 10 ms. The whole ``signoff sim`` commands took 1499 to 1586 CPU s
before and 1349 to 1474 s after for ``channel``, 465 and 107 s for ``wakeup`` (three corners) and
484 and 372 s for ``function``.

Waveforms read
~~~~~~~~~~~~~~
- The filter output, out, the coupling node and vref of every run above, before and after, from
  50 ms to 25 s. Their means, peaks and troughs over 100 ms windows move by up to 7 mV a window
  while the filter settles in the first second and by at most 1.7 mV a window after it, and no
  node shows a step.
- The preamp output, its first-stage output and its non-inverting input in the 10 ms zero-input run
  at each corner at its own supply and at 1.8 V (the ``wakeup`` deck with those nodes saved, which
  at the corner supplies reproduces the ``wakeup`` figures exactly). After the release transient
  they settle without a step, the preamp output by at most 1.9 mV (fast_hot at 1.8 V) and the
  first-stage output by at most 11 uV over the whole 25 s.
- The preamp nodes over 5 s in every tone proxy above: the output follows the tone, the first-stage
  output stays within 1.7 mV and the non-inverting input within 0.1 mV, with no step. They were not
  saved in the 25 s tone runs, which are the unchanged ones.

Not run
~~~~~~~
The whole ``signoff run``, the other benches that include ``benches/host.spice`` (their options are
unchanged), the crossing corners and repeated 25 s runs to count false states were not run. The
zero-input steps were not tried on the ``noise``, ``band`` and ``stability`` settling transients.

With the model bench
--------------------
``signoff run signoff/fangm.toml`` at commit 92742ac, with the model bench and the zero-input
steps above, took 33 minutes of wall time and 229 CPU minutes (user time), against 25.5 minutes
and 168 CPU minutes at 52dd41a. The model bench runs its four 25 s transients two at a time beside
its fitting runs (the channel's small-signal solve with ``.noise``, 2 minutes, a 3 s multitone
transient, about 70 s, and the rectifier_dc and averager_offset decks, 6 s). From the times of its
files, each corner of the model bench took 1135 to 1157 s of wall time and each corner of
``channel`` 1111 to 1209 s, while up to eight benches shared the cores; the ``function`` bench at
typical took 408 s and ``wakeup`` 108 s. The model bench's zero-input runs took 82 to 122 s, its
0.95 mVp runs, which ran last with fewer processes beside them, 293 to 362 s, and its 0.1 and
0.3 mVp runs 756 to 884 s, while its own two runs and the other benches' put more processes than
cores on the machine. Together with pytest, the netlists and ``signoff run
signoff/ota_bd.toml``, CI therefore runs over the 30 minutes it aims at; the tone runs, set by the
rectifier's crossovers, are the cost (``cpu:tone_run_25s`` in ``signoff/pending``).

``.ci/run`` on a clean clone at commit 25b65a1, with an empty HOME, took 35.3 minutes of wall time
and 251 CPU minutes, and passed.
