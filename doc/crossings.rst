Corner crossings
================

The three sign-off corners move process, supply, temperature and the passives together. Each
block's shortest bench was run once at the crossings that the specification's ranges allow, outside
CI, from ``benches/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - fast_hot_low_supply
     - ff
     - 2.0 V
     - 70 C
     - low
   * - fast_passives_high
     - ff
     - 3.2 V
     - 70 C
     - high
   * - slow_passives_low
     - ss
     - 2.0 V
     - 0 C
     - low
   * - slow_hot
     - ss
     - 2.0 V
     - 70 C
     - high
   * - fast_cold
     - ff
     - 3.2 V
     - 0 C
     - low

Each line was run as ``signoff sim benches/crossings.toml startup ota_bd_dc filter_ac preamp_tau
averager_offset --corner NAME`` on the schematic, with ota_bd from its extracted layout, on
2026-12-21. The two averager rows were run again after ``averager_offset`` took its vref and its
input from the rectifier at rest instead of an ideal copy of vcm and an ideal source (the
earlier figures were 3.39 / 5.23 / 3.96 / 5.76 / 3.51 s and -0.055 / -0.063 / -0.038 / -0.070 /
-0.038 mV). The figures and the windows they are held to:

.. list-table::
   :header-rows: 1

   * - Figure (window)
     - fast_hot_low_supply
     - fast_passives_high
     - slow_passives_low
     - slow_hot
     - fast_cold
   * - reference 5 ms after start-up, of settled (0.95 to 1.05)
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - ota_bd g at 10 nA, pS (165 to 238)
     - 223
     - 187
     - 217
     - 181
     - 225
   * - ota_bd 1 % linear range, mV
     - 90
     - 131
     - 106
     - 118
     - 121
   * - filter lower edge, Hz (0.35 to 0.7)
     - 0.61
     - 0.38
     - 0.63
     - 0.37
     - 0.65
   * - filter upper edge, Hz (11 to 20)
     - 18.1
     - 11.7
     - 18.7
     - 11.3
     - 19.4
   * - filter gain at 8 Hz, dB
     - -0.66
     - -1.67
     - -0.60
     - -1.78
     - -0.55
   * - preamp feedback time constant, settled, s (1 to 3)
     - 1.18
     - 1.91
     - 1.47
     - **4.49**
     - 1.32
   * - the same right after release, s (1 to 3)
     - 1.05
     - 1.74
     - 1.41
     - **3.32**
     - 1.30
   * - averager time constant, s (3 to 7), block driven by the rectifier at rest
     - 3.32
     - 5.10
     - 3.82
     - 5.70
     - 3.28
   * - averager level shift from leakage, mV (within 0.5), the same
     - -0.090
     - -0.144
     - -0.123
     - -0.109
     - -0.178

Every block works at every crossing. The preamp's feedback time constant leaves its window at
slow_hot: slow silicon at 2.0 V with the passives high and 70 C gives 4.5 s settled, where the corner
runs read 1.96 / 2.63 / 1.24 s. The case is listed in ``signoff/pending`` as ``crossings:preamp_tau:slow_hot``.

The rectifier's ``rectifier_dc`` was run at the same five crossings once its cell had settled, at
commit 52dd41a, as ``signoff sim benches/crossings.toml rectifier_dc --corner NAME``:

.. list-table::
   :header-rows: 1

   * - Figure (window)
     - fast_hot_low_supply
     - fast_passives_high
     - slow_passives_low
     - slow_hot
     - fast_cold
   * - systematic offset, mV (within 0.1)
     - 0.056
     - 0.057
     - 0.044
     - 0.054
     - 0.045
   * - dead zone, mV (at most 0.2)
     - 0.028
     - 0.047
     - 0.033
     - 0.032
     - 0.048
   * - sourcing half at full scale, nA (at least 50)
     - 73.3
     - 55.7
     - 68.8
     - 57.2
     - 66.1
   * - sinking half at full scale, nA (at least 50)
     - 113.3
     - 99.4
     - 89.6
     - 85.7
     - 111.2
   * - gain of the sourcing and the sinking half
     - 0.9913, 0.9949
     - 0.9904, 0.9956
     - 0.9915, 0.9952
     - 0.9909, 0.9949
     - 0.9910, 0.9964

The rectifier meets these rows at every crossing. Its loop margin, the 25 s block bench (whose 9.4
mVp rows it misses at the corners already) and its THD were not run at the crossings.
