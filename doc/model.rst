Behavioural model
=================

The model in ``model/`` describes the channel from piezo voltage to averaged output with a few
equations, one module a block. Its parameters are fitted at each corner by the ``model`` bench
(``benches/model.py``) from simulations of that corner alone, and the same bench runs the whole
channel on transistors to hold the model to the row model_agreement.

Equations
---------

Preamp (``model/preamp.py``)
   The piezo's capacitance Cs in series with Cin drives the summing node, Cf with its
   pseudo-resistor closes the loop, and the amplifier has a single-pole gain A(f). With
   Cx = Cs Cin / (Cs + Cin) and Yf = (s + 2 pi f_hp) Cf,

   H_pre = -s Cx / (Yf + (s Cx + Yf + s Csum) / A).

   The loop gain is A Cf / (Cx + Cf + Csum). It is only about 9 at 10 Hz, so the finite-gain
   term costs close to 1 dB there and can't be left out.

Bandpass (``model/bandpass.py``)
   g_input charges C1 on the output, g_damp loads it, and the lowpass loop of g_int into C2 and
   g_fb back sets the centre:

   H_bp = (s g_input / C1) / (s^2 + s g_damp / C1 + g_loop^2 / (C1 C2)) / (1 + s / (2 pi f_x)),

   where g_loop is the geometric mean of g_int and g_fb. The real pole f_x stands for the
   transconductors' own poles and the rectifier's input above the band.

Coupling
   Cc with its pseudo-resistor and the coupling node's own capacitance: k s / (s + 2 pi f_c).

Rectifier (``model/rectifier.py``)
   Two half-wave lines. The sourcing half conducts above x_pos = offset + dead_zone / 2 with gain
   gain_pos, the sinking half below x_neg = offset - dead_zone / 2 with gain_neg, and each stops
   growing at its full-scale current. The mean of a tone of amplitude A is closed-form. With
   Gaussian noise of deviation sigma added, the mean of each half is averaged over the phase of the
   tone, which gives the rise of the zero-input level by rectified noise.

Averager (``model/averager.py``)
   A first-order follower with its offset and time constant tau. Precharge starts it at the
   zero-input level, so 25 s after release it has covered 1 - exp(-25 / tau) of the rise.

Noise (``model/noise.py``)
   The input-referred density that ``.noise`` gives at the piezo, times the model's gain to the
   coupling node, integrated from 0.02 to 200 Hz.

Parameters and their sources
----------------------------

Every parameter comes from a simulation at the corner being judged. The model bench runs these
beside its four channel transients:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Simulation
   * - Cs, Cin, C1, C2
     - the capacitors' values as the corner's models give them, printed on the channel's operating point
   * - A(f): dc_gain, pole_hz
     - ``.ac`` of the whole channel at its operating point (solved as in the band bench), as the
       preamp output over its summing node less plus
   * - Cf, Csum, f_hp
     - the same ``.ac``, preamp output over the piezo voltage, with A(f) already fitted
   * - input noise density
     - ``.noise`` at the same operating point
   * - g_input, g_damp, g_loop, f_x, k, f_c
     - a 3 s multitone transient of the whole channel (11 tones from 0.5 to 40 Hz at 0.06 mVp each),
       bp over pre_out and cn over bp at each tone
   * - offset, dead zone, gain_pos, gain_neg, pedestal, full scale
     - the ``rectifier_dc`` deck (block with bias_ref)
   * - averager offset, tau
     - the ``averager_offset`` deck (averager driven by the rectifier at rest, 1 nA step)

Each fit matches the complex logarithm of the response, so magnitude and phase weigh alike, and
fails when it misses the simulation by more than 0.5 dB rms. The bench prints each misfit.

The bandpass is fitted to a transient rather than to ``.ac`` because the rectifier loads the
filter differently at rest and while it rectifies. At typical, the filter's gain at 8 Hz reads
-0.27 dB on the operating point at rest but -1.03 dB in the gain bench's transient, and cn over bp
falls from 0.996 to 0.91 between 10 and 40 Hz at rest but stays at 0.996 in operation. The
``.ac`` response at rest also can't be fitted by the biquad within 0.7 dB rms. The band rows
(band_low, band_high) come from ``.ac`` at rest, so they describe the filter as the rectifier
leaves it with no signal.

The mismatch bench applies the same rectifier and averager equations to its samples.

Agreement
---------

The bench compares the model's averaged output 25 s after release, less its zero-input value,
with that of four 25 s channel transients (zero input, 0.1, 0.3 and 0.95 mVp at 10 Hz, as the
channel bench runs them). agreement_pct is the largest of the three differences in percent of the
transistor value. The model leaves out noise for this comparison, because the transients are
silent. It also writes its parameters and the transistor points to ``model.json`` in the bench's
folder, which ``make model-records`` reads.

Results
-------

From the model bench in ``signoff run signoff/fangm.toml`` at commit 92742ac (model on the
schematic with ota_bd from its extracted layout; the transistor figures are the bench's own 25 s
runs):

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - out less zero input at 0.1 mVp, transistors / model (mV)
     - 5.891 / 5.941
     - 4.985 / 5.059
     - 6.480 / 6.603
   * - the same at 0.3 mVp
     - 17.739 / 17.918
     - 15.069 / 15.263
     - 19.522 / 19.917
   * - the same at 0.95 mVp
     - 55.451 / 56.844
     - 47.254 / 48.430
     - 60.816 / 63.188
   * - agreement_pct (worst of the three)
     - 2.51
     - 2.49
     - 3.90
   * - filter amplitude at 0.95 mVp, transistors / model (mV)
     - 88.89 / 90.60
     - 77.40 / 78.70
     - 97.26 / 100.45
   * - zero-input level of out above vref, transistors / model (mV)
     - 33.06 / 32.91
     - 25.84 / 25.68
     - 38.54 / 38.42
   * - rise of the zero-input level by rectified noise, model only (mV)
     - 0.20
     - 0.17
     - 0.26
   * - loop gain of the preamp at 10 Hz
     - 8.6
     - 7.0
     - 8.8
   * - band edges in operation, model (Hz)
     - 0.50, 15.8
     - 0.36, 11.8
     - 0.66, 20.2
   * - misfit of the preamp / bandpass / coupling fits (dB rms)
     - 0.009 / 0.028 / 0.015
     - 0.008 / 0.034 / 0.020
     - 0.378 / 0.017 / 0.012

The model reads high at 0.95 mVp, mostly because the filter compresses by 1.3 to 3.3 % at that
level and the model is linear up to the rectifier's full scale. At fast_hot the preamp's response
below 0.2 Hz is not first order, as the pseudo-resistor string leaks into its wells at 70 C
(``doc/failures.rst``), so the fit leaves 0.11 dB of extra gain in the band. The noise the model
puts at the filter output (304 / 262 / 398 uVrms) lies within 3.3 % of what ``.noise`` integrates
there at rest (294 / 254 / 394 uVrms).
