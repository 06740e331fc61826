CPU time of the benches
=======================

This is a record, not a test. The figures are the cumulative CPU seconds of each ngspice run at the
typical corner, sampled every 5 s from the process table during ``signoff run signoff/fangm.toml``
on this machine (8 cores, up to 8 runs side by side), so a figure can read up to 5 s low. The
whole-channel transients integrate with gear at reltol 1e-4 (benches/host.spice). Figures of
benches that finished before sampling began come from single ``signoff sim`` runs at typical.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU s at typical
   * - supply
     - 0.52 s, whole channel
     - 16
   * - powerdown
     - 50 ms, whole channel
     - 6
   * - gain
     - 2.0 s, whole channel
     - 41
   * - band, noise
     - small-signal, front end
     - under 10 each
   * - thd
     - 2.0 s, whole channel, at 0 C and at 70 C
     - 137 and 140
   * - startup
     - 60 ms, bias_ref and pins
     - 2
   * - stability
     - small-signal, three loops
     - 83 (318 at slow_cold)
   * - wakeup
     - 25 s, whole channel
     - 121
   * - function
     - two runs of 25 s, whole channel
     - 694
   * - channel
     - three runs of 25 s, whole channel
     - 1044
   * - rectifier_coupling
     - 2 s and two of 6.5 s, filter, rectifier and averager
     - 139
   * - preamp_dc70, rectifier_dc, averager_offset
     - block transients
     - 1 to 4

A 25 s run of the whole channel takes about 120 s at zero input and 300 to 450 s with a tone, so the
function and channel benches exceed the 4 CPU minutes planned for a bench. That ``signoff run`` took
23.4 minutes of wall time and 138 CPU minutes. A whole CI run (.ci/run on a clean clone with an empty HOME, pytest and ``signoff run``) took 25.3
minutes of wall time on the same machine.
