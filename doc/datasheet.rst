fangm activity-sensor channel
=============================

fangm is a hard macro for the activity sensor of a rate-adaptive pacemaker on SKY130. It takes one
terminal of a piezoelectric accelerometer (1.5 pC/g into 550 pF, 2.7 mV/g), keeps the 0.5 to 15 Hz
motion band, rectifies it and averages it over 5 s. The output is a quasi-DC level above vref,
equal to 2/pi of the filter amplitude, that a slow 10-bit ADC reads. The channel is linear from
0.1 to 0.95 mVp at the piezo (0.037 to 0.35 g) and draws about 325 nA from a 2.8 V cell.

Features:

- capacitive-feedback preamp, 41 dB, with a pseudo-resistor feedback corner near 0.08 Hz
- Gm-C bandpass of four bulk-degenerated transconductors (ota_bd, drawn and extracted)
- current-mode full-wave rectifier with a dead zone of tens of microvolts
- Gm-C averager with a 5 s time constant, a fast mode for wake-up, and an output buffer for a static load of 10 pF
- beta-multiplier reference with start-up, and a power-down pin
- g5v0d10v5 devices, res_xhigh_po resistors and MIM capacitors only, 2.0 to 3.2 V, 0 to 70 C

Block diagram
-------------

::

   piezo      +--------+   +-----------+  Cc  +-----------+   +----------+   +------+
   1.5 pC/g --| preamp |---| bandpass  |--||--| rectifier |---| averager |---| obuf |--> out
   550 pF     | 41 dB  |   | 0.5-15 Hz |  PR  | |v| R/R   |   | tau 5 s  |   +------+
              +--------+   +-----------+      +-----------+   +----------+
                   ^             ^                  ^ vref ------------------------> vref
              +----------------------------------------------+
    pd ------>| bias_ref: beta multiplier, start-up, vcm      |   pins: pd rst fast buffers
              +----------------------------------------------+

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Level
     - Function
   * - vdd
     - supply
     - 2.0 to 3.2 V
     - cell supply, 2.8 V typical
   * - vss
     - ground
     - 0 V
     - ground and substrate
   * - inp
     - analog input
     - about 0 V DC
     - one piezo terminal; the other goes to vss
   * - out
     - analog output
     - vref + pedestal + 0 to 80 mV
     - averaged output, drives a static 10 pF
   * - vref
     - analog output
     - about 0.6 V
     - zero level of out, no load beyond its wiring
   * - pd
     - digital input
     - 0 or vdd
     - power-down when high
   * - rst
     - digital input
     - 0 or vdd
     - precharge of preamp, filter, coupling node and averager when high
   * - fast
     - digital input
     - 0 or vdd
     - averager in fast mode when high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 2.0
     - 2.8
     - 3.2
     - V
   * - Temperature
     - 0
     - 27
     -  70
     - C
   * - Sensor (Thevenin)
     -
     - 2.7 mV/g behind 550 pF
     -
     -
   * - Load on out, static
     -
     - 10
     -
     - pF
   * - Load on vref
     -
     -
     - wiring only
     -

The three sign-off corners are typical (tt, 2.8 V, 27 C), slow_cold (ss, 2.0 V, 0 C, resistors and
capacitors high) and fast_hot (ff, 3.2 V, 70 C, resistors and capacitors low).

Every figure of the characteristics table is taken with a static 10 pF on out and nothing on
vref. An ADC that samples out onto a capacitor takes charge that the output buffer restores only
slowly, so a sampling input needs a buffer or an acquisition time shown to settle. In one-off runs of the channel at zero input, 2 s
after release, a 2 pF sampling capacitor discharged to vss and connected through 1 kOhm for 1 ms
left out 3.5 mV low at typical and 9.3 mV low at slow_cold, against the 6 mV or so that 0.1 mVp
adds. With 10 ms of acquisition it settled within 0.001 mV.

vref is also the reference of the filter, the rectifier and the averager, and its buffer is
compensated for the wiring alone. With 10 pF on vref, the buffer's loop phase margin in run mode
fell to 22.5 deg at typical, 26.5 deg at slow_cold and 18.7 deg at fast_hot, against 47.6 deg or
more unloaded (one-off loop runs). An ADC input on vref therefore needs a buffer of its own.

The one-off runs in this datasheet were made on the transistor schematics with ota_bd from its
extraction, and no bench of the project repeats them.

Electrical characteristics
--------------------------

The table comes from ``signoff run signoff/fangm.toml`` at commit 92742ac on the transistor
schematics with ota_bd simulated from its extracted layout in all four filter positions, and is
generated from that run's values (``scripts/datasheet_table.py``). Its verdict was SIGNOFF OPEN with
the three rectifier rows of ``signoff/pending`` as its only failures. Supply current at slow_cold
and fast_hot is 241 and 420 nA (``signoff sim signoff/fangm.toml supply --corner C`` at the same
commit), as the row itself is set at typical.

.. include:: characteristics.rst

Min and Max are taken over the three corners (and over 30 mismatch samples at typical where the
conditions say so). Typ is the typical corner; THD gives its value at 0 C and at 70 C. Errors of
the averaged output are its level 25 s after release, less the zero-input level, against 2/pi of
the measured filter amplitude.

The mismatch rows give the model's range over its 30 samples, fed by the rectifier's DC bench and
the averager's offset bench, and are not the spread of the part. The model leaves out the filter's
offset. The precharge holds the filter output at vref, so at release the output moves to its own
level (about 31 mV rms over 32 samples) and steps the coupling node, which takes 15 to 20 s to
return. While the coupling node sits further from vref than the tone's amplitude, the rectifier
sees no zero crossing and the averaged output lags. The rectifier's offset on a transistor sample
can also exceed those of the model's draws. One-off runs of the whole channel under mismatch at
0.1 mVp read -6.6 to -23.3 % over 17 samples (11 in seed order and 6 picked for a large filter
offset), five of them below the model's range and every one within the 25 % limit. No bench of
the project runs the whole channel under mismatch.

Modes and wake-up
-----------------

.. list-table::
   :header-rows: 1

   * - pd
     - rst
     - fast
     - Mode
   * - 1
     - x
     - x
     - powered down, under 1 nA
   * - 0
     - 1
     - 1
     - precharge: preamp in unity feedback, filter outputs and coupling node at vref, Cavg at the averager's input
   * - 0
     - 0
     - 1
     - fast averaging (current division removed)
   * - 0
     - 0
     - 0
     - normal operation, averaging over 5 s

The host wakes the channel as follows:

1. Lower pd with rst and fast high. The reference starts within 5 ms.
2. Hold rst and fast high for 20 ms, so every stage settles at its precharge level.
3. Lower rst and fast together (release). At the sign-off corners without mismatch, the filter
   output lies within 5 mV of its settled value 50 ms after release, and out drifts by less than
   3 mV over the next 25 s with no input (3.47 and 0.19 mV worst). On a mismatched part the filter
   output and out settle to their own offsets over the first 25 s after release (up to 121 mV and
   22.6 mV over 32 samples in one-off runs), so out is read only after that.
4. Read out less vref 25 s or more after release, or after a step in activity. A pedestal keeps
   out above vref at zero input under mismatch, so the ADC can use a unipolar range. The pedestal
   depends on corner, supply and temperature. It reads 25.5 / 33.5 / 40.0 mV at slow_cold /
   typical / fast_hot on the rectifier's block bench, and in one-off runs at typical the
   zero-input level moved by about 6.4 mV/V of supply and 68 uV/K. The host takes its zero-input
   reading at the supply and temperature at which it reads out, and subtracts it. At 0.1 mVp the
   averaged output is about 6 mV, and a zero-input reading taken 0.15 V away shifts it by about
   16 %.

Typical performance curves
--------------------------

Each curve is drawn by a script in ``scripts/`` from the waveforms or figures that a bench wrote,
and ``make plots RUN=... LABEL=...`` redraws all of them. The caption of each names its run.

Averaged output against input amplitude at 10 Hz: the model fitted at each corner (lines) and the
model bench's 25 s transistor runs (points). The model is held to the points within 10 %
(model_agreement), and ``doc/model_records.rst`` gives its transfer from 0.05 to 2 mVp, its
response from 0.2 to 40 Hz and its settling after a step in amplitude.

.. image:: model_transfer.png

Gain from piezo to filter output at the three corners, from ``.ac`` on the channel's operating
point at rest. In operation the rectifier loads the filter more, and the upper edge lies 1.4 to 3.9 Hz
lower (the model fitted to a multitone, ``doc/attempts.rst``).

.. image:: band.png

THD at the filter output against amplitude at 2.0 V, typical process, at 0, 27 and 70 C
(``make thd-record``, ``doc/records.rst``). The specification sets the point at 0.95 mVp. Below
0.6 mVp the kick that the rectifier's crossover leaves on the filter output (0.6 to 0.7 mV at each
zero crossing) dominates, and above 1 mVp the filter compresses.

.. image:: thd_2v0.png

Wake-up with no input: filter output and out less vref after release at the three corners,
without mismatch. A spike of about 6 mV on bp and 8 mV on out lasts about 20 us as rst falls.

.. image:: wakeup.png

The whole channel at typical with 0.3 mVp at 10 Hz and with no input (the function bench).

.. image:: function_typical.png

Layout
------

ota_bd, the bulk-degenerated transconductor of the bandpass, is drawn with klayout.db and used in
all four filter positions from its extraction. Its differential pair and mirrors are in common
centroid. ``signoff run signoff/ota_bd.toml`` checks it for DRC (KLayout and Magic), LVS (Magic and
netgen) and its transconductance on the extraction, and it passes them all at commit 92742ac. Its
layout covers 29,236 um2. The other blocks are simulated as schematics
with estimated junction areas and wire loads, and have no layout yet.

.. image:: ota_bd_layout.png

Limitations
-----------

These are open in ``signoff/pending`` with their figures, and ``doc/attempts.rst`` keeps the
attempts on them:

- The rectified mean at 9.4 mVp at the rectifier's input (0.1 mVp at the piezo) reads up to
  -3.4 % against the block's own 2 % budget, because the steering node stalls at each zero
  crossing. The channel's own rows at 0.1 mVp are met.
- The rectifier adds up to 0.52 % of THD to the filter output at fast_hot and 0 C against its
  0.5 % budget. thd_2v0 is met.
- The preamp's feedback time constant leaves the 1 to 3 s of its own rows at two corner crossings
  outside the sign-off corners (4.49 s at ss, 2.0 V, 70 C with passives high, 1.05 s after release
  at ff, 2.0 V, 70 C with passives low). The whole channel was not simulated at those crossings.
