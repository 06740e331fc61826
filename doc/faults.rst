Planted faults
==============

Each planted fault is a slip that a designer could make in a circuit or in the layout. It is a
patch in ``tests/faults/`` whose first lines say that it is a deliberate test bug. The ``faults``
check applies it to a copy of the project, rebuilds what it touches and reruns one row or check,
which must go from pass to fail at every corner it runs. The design is the same as without the
faults, and no bound was set from a fault.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Figure with the fault (typical, slow_cold, fast_hot)
   * - ``rout_length_positive`` (``rout_length.patch``)
     - ``xrout_b`` of the rectifier drawn with l=393 for l=339, so rout is 8 % above rin
     - ``rectifier_gain_positive``, 0.97 to 1.03
     - 1.0693, 1.0695, 1.0695
   * - ``rout_length_negative`` (the same patch)
     - as above
     - ``rectifier_gain_negative``, 0.97 to 1.03
     - 1.0748, 1.0741, 1.0749
   * - ``feedback_cap_area`` (``feedback_cap_area.patch``)
     - the preamp feedback capacitor ``xcf`` drawn 30.4 um long for 15.2 um, twice its area
     - ``gain_8hz``, 38.5 to 41.5 dB
     - 34.20, 33.30, 34.79 dB
   * - ``tail_wrong_side`` (``tail_wrong_side.patch``, in ``signoff/ota_bd.toml``)
     - in the common-centroid bias row of ota_bd, the tail unit of the inn side wired to s1, the
       inp side, so s2 has no tail
     - ``lvs``
     - no corner; 12 PMOS in the layout against 13 in the schematic (parallel ones as one), with
       s1 and s2 unmatched

The rout fault moves a figure of the behavioural model, because the model bench
(``benches/model.py``) and the mismatch bench read both half-wave gains from the same deck. Both gains rise by 7.9 % at every corner, and so does the
pedestal at out (33.7 to 36.3 mV at typical), while the coupling node and x do not move. We read
these from the rectifier_dc decks of the run below, rerun by hand with their nodes written out,
which give the run's gains within 1e-4. The
feedback capacitor fault halves the preamp output (23.0 to 11.6 mVpp at typical, from the gain
bench's own waveforms) and takes 5.9 to 6.0 dB off the gain of the whole channel.

Rows on the half-wave gains
---------------------------

``rectifier_gain_positive`` and ``rectifier_gain_negative`` hold the gain of each half-wave, out
against the coupling node, on the static bench ``benches/rectifier_dc.sp``. rout is matched to rin,
so each gain is 1 less what its mirrors lose (0.9 % on the positive half and 0.5 % on the negative
one below). The averaged output must stay within 15 % of 2/pi of
the filter amplitude, and the averager, the offsets, the crossing loss and the settling at 25 s share
that with the rectifier. We give each half 3 %, so both rows are 0.97 to 1.03.

.. list-table::
   :header-rows: 1

   * - Row
     - typical
     - slow_cold
     - fast_hot
   * - ``rectifier_gain_positive``
     - 0.9908
     - 0.9909
     - 0.9910
   * - ``rectifier_gain_negative``
     - 0.9957
     - 0.9950
     - 0.9958
   * - ``gain_8hz`` (dB, for the feedback capacitor fault)
     - 40.13
     - 39.17
     - 40.75

Runs
----

Every figure above comes from commit 9374429. The rectifier figures are from the schematic and the
gain figures from the schematic with ota_bd from its extracted layout. The layout fault was run with
``signoff run signoff/ota_bd.toml --only faults -j 2``, which took 5 s (the clean and the faulted
LVS).

For signoff/fangm.toml, ``--only faults`` compares each fault with the items of a clean spec check,
and when spec is not in the same run it runs the whole of it on a clean copy, which costs about as
much as a whole run (doc/cpu.rst). We started that command once, on the same configuration and
patches before they were committed, and stopped it after about two minutes, when the clean copy had
begun supply, powerdown, gain and thd. The three fangm
faults were judged instead with ``signoff run build/faultcheck/fangm_faults.toml --only faults -j
2 --out build/faultcheck/run``, a configuration cut from signoff/fangm.toml that keeps its corners,
library, ``[spice]`` options, the ``gain`` and ``rectifier_dc`` benches, the rows ``gain_8hz``,
``rectifier_gain_positive`` and ``rectifier_gain_negative`` and the three ``[[fault]]`` entries
unchanged. It is not committed. The check took 318 s of wall time:

.. list-table::
   :header-rows: 1

   * - Part
     - Seconds
   * - ``rout_length_positive``: patch and ``make netlists``, then rectifier_dc at three corners
     - 5 + 12
   * - ``rout_length_negative``: the same
     - 6 + 10
   * - ``feedback_cap_area``: patch and ``make netlists``, then gain at three corners
     - 5 + 129
   * - clean copy: gain and rectifier_dc at three corners
     - 168

In a whole run the clean items come from that run's own spec check, so the three fangm faults add
about 170 s of one core to it.

The whole ``signoff run signoff/fangm.toml`` at commit 92742ac caught all three fangm faults
(``faults``, 3 of 3 items, 52 s), and ``signoff run signoff/ota_bd.toml`` at the same commit caught
``tail_wrong_side`` (1 of 1).

Not run:

- ``signoff run signoff/fangm.toml --only faults`` to its end
- the rows that the faults do not aim at (``mismatch``, ``channel``) on the faulted copies
- the new rows at the crossings of ``benches/crossings.toml`` and under mismatch
- DRC on the faulted layout
