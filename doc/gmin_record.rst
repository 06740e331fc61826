Channel bench at ten times lower gmin and abstol
================================================

This is a record, not a test. The design review found that a gmin of 1e-15 moved the coupling node
by 0.6 mV (finding 8), so every bench runs at gmin 1e-17 and abstol 1e-16. To show that these
values no longer move the figures, the ``channel`` bench was run once more at typical with both ten
times lower, and the two runs were compared figure by figure and waveform by waveform.

Runs
----
Both runs are of the schematic, with ota_bd simulated from its extraction, at commit ef0f7ac (the
rectifier before the steering cascode of ``doc/failures.rst``):

- ``signoff run signoff/fangm.toml``, the whole sign-off at its configured gmin 1e-17 and
  abstol 1e-16; the ``channel`` bench at typical is the one compared.
- ``signoff sim build/scratch/tight.toml channel --corner typical``, where ``tight.toml`` is
  ``signoff/fangm.toml`` with ``options = "gmin=1e-18 abstol=1e-17"`` in its ``[spice]`` table and
  nothing else changed; ``make gmin-record`` writes that copy and repeats the run. It took 932 s of
  wall time for the four 25 s transients (typical at 2.8 V,
  then 1.8 V for ``low_supply``).

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure at typical, 2.8 V
     - gmin 1e-17, abstol 1e-16
     - gmin 1e-18, abstol 1e-17
   * - zero-input out, mV
     - 629.177
     - 629.18
   * - filter amplitude at 0.1 mVp, mV
     - 9.58376
     - 9.5837
   * - ``average_0p1``, %
     - -3.49196
     - -3.489
   * - filter amplitude at 0.95 mVp, mV
     - 88.8942
     - 88.894
   * - ``average_0p95``, %
     - -2.02107
     - -2.0208
   * - coupling node shift at 0.1 mVp, mV
     - 0.00600
     - 0.00592
   * - coupling node shift at 0.95 mVp, mV
     - -0.0604
     - -0.0618
   * - ripple of out at 0.95 mVp, mVpp
     - 0.14131
     - 0.14132
   * - ``low_supply`` (1.8 V), %
     - -2.40
     - -2.39997

Waveforms
---------
The saved nodes (filter output, out, coupling node, vref) of the zero-input, 0.1 mVp and 0.95 mVp
runs were read from both runs' data files and compared on a common time grid from 50 ms to 25 s.
out differs by at most 2.6 uV at zero input and under 1 uV with a tone; at 25 s out, the coupling
node and vref agree within 20 uV in every case. The larger point differences of the filter output
and the coupling node (up to 0.5 mV at 0.95 mVp) come from interpolating a 10 Hz tone sampled at
different time steps, not from a shift of level.

Result
------
Lowering gmin and abstol tenfold moves no figure of the channel bench by more than 0.003
percentage points or 2 uV of level, so the configured 1e-17 and 1e-16 are small enough here.
The run was made at typical only; slow_cold and fast_hot were not repeated at the lower values.
