Records
=======

These are records, not tests. They are runs too long or too wide for CI, made by make targets from
``benches/records.toml`` and written down here with the commit they ran at, failures included.

THD against input amplitude at 2.0 V
------------------------------------

The specification holds THD at the filter output to 1 % at 0.95 mVp and 10 Hz with a 2.0 V
supply, and the ``thd_2v0`` row checks that one point. To see how much margin there is on either
side, the same measurement was swept over input amplitude.

``benches/thd_sweep.sp`` is the ``thd`` bench repeated for five amplitudes at the piezo (0.1, 0.3,
0.6, 0.95 and 1.5 mVp). Each amplitude is its own 2 s transient of the whole channel from
power-up, with the tone at its peak at release as in ``thd``. ``python3 -m fangm.records
thd_sweep`` takes the THD of ``bp`` over the last ten cycles with ``fangm.measure.thd_percent``
(harmonics 2 to 10, fitted together with an offset and a linear drift), and
``scripts/plot_thd.py`` draws ``doc/thd_2v0.png`` from the same files.

Run
~~~

``make thd-record`` at commit fe92891 ran

``signoff sim benches/records.toml thd_sweep --corner typical --at vdd=2.0 --at temp=0,27,70 -j 2 --out build/records/thd``

which is the typical process (tt) at 2.0 V and 0, 27 and 70 C. The channel is the schematic with
ota_bd simulated from its extraction, as in ``signoff/fangm.toml``. Each of the three runs took
about 10 minutes for its five transients. The slow_cold and fast_hot process corners were not run.

An earlier run of the target at 76bda5d gave the same figures, but its last step failed: the target
named the folders ``typical_temp_0_vdd_2.0`` where signoff writes ``typical_temp_0.0_vdd_2.0``, so
the plot found no folder. The names were mended in fe92891.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Input (mVp)
     - Filter output, 0 C (mV)
     - Filter output, 27 C (mV)
     - Filter output, 70 C (mV)
     - THD, 0 C (%)
     - THD, 27 C (%)
     - THD, 70 C (%)
   * - 0.1
     - 9.37
     - 9.48
     - 9.36
     - 1.47
     - 1.33
     - 1.14
   * - 0.3
     - 27.9
     - 28.3
     - 27.9
     - 0.698
     - 0.617
     - 0.570
   * - 0.6
     - 55.4
     - 56.2
     - 55.2
     - 0.542
     - 0.440
     - 0.476
   * - 0.95
     - 86.5
     - 88.1
     - 85.4
     - 0.669
     - 0.517
     - 0.877
   * - 1.5
     - 131.8
     - 135.1
     - 123.1
     - 1.35
     - 1.09
     - 3.35

At 0.95 mVp the sweep gives the same THD as the ``thd`` bench at typical in the sign-off run at
52dd41a (0.6686 % at 0 C and 0.8773 % at 70 C), as it should, since the deck and the circuit are
the same.

Observations
~~~~~~~~~~~~

THD is lowest near 0.6 mVp and rises on both sides.

- Below 0.6 mVp the rise comes from a kick at each zero crossing, not from a smooth harmonic
  curve. With the fitted tone, offset and drift
  taken out, what is left of ``bp`` at 0.1 mVp is a kick that peaks at 0.6 to 0.7 mV about 1 ms
  after each zero crossing and is above 0.1 mV for a fifth to a quarter of the cycle. The kick
  grows more slowly than the tone (peaks of 1.3 to 1.4 mV at 0.3 mVp and 2.8 to 3.3 mV at
  0.95 mVp), so it weighs most on a small tone, and its harmonics are spread evenly from the
  second to the sixth at 0.1 mVp. It comes where the rectifier changes halves, and is of the same
  kind as the crossover kick that keeps ``rectifier_thd_added`` open in ``signoff/pending``
  (``doc/attempts.rst``). At 0.1 mVp THD is 1.1 to 1.5 %, above the 1 % that the specification
  sets at 0.95 mVp, although no row applies at that amplitude.
- Above 0.95 mVp the second and third harmonics of the filter take over. At 70 C and 1.5 mVp the
  second harmonic alone is 3.2 %, the output peaks at 741 mV on a mean of 618 mV, and the
  fundamental is 0.8 dB below its value at 27 C, so the filter output is compressed on its upper
  swing there.

Only ``bp`` is saved by the deck, so these readings come from the filter output alone.
