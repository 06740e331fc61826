# fangm

fangm is a hard macro for the activity-sensor channel of a rate-adaptive pacemaker on SKY130. It
takes one terminal of a piezoelectric accelerometer (1.5 pC/g into 550 pF), amplifies and band-limits
the 0.5 to 15 Hz motion signal, rectifies it in current mode and averages it over 5 s, and hands a
quasi-DC level to a slow 10-bit ADC. Every device is a g5v0d10v5 transistor, a res_xhigh_po resistor
or a MIM capacitor, and the channel runs from 2.0 to 3.2 V over 0 to 70 C.

fangm has no logic beyond the inverters of the pins cell, so it has no RTL, no Icarus testbench and
no OpenROAD flow.

The filter and averager transconductors use bulk degeneration together with source degeneration: the
n-well of each input PMOS is tied to its partner's source and a res_xhigh_po resistor joins the two
sources. This widens the linear range at 2.0 V and brings gm down to picosiemens while the bias
currents stay well above junction leakage at 70 C.

```
 piezo      +--------+   +-----------+  Cc  +-----------+   +----------+   +------+
 1.5 pC/g --| preamp |---| bandpass  |--||--| rectifier |---| averager |---| obuf |--> out
 550 pF     | 41 dB  |   | 0.5-15 Hz |  PR  | |v| R/R   |   | tau 5 s  |   +------+
            +--------+   +-----------+      +-----------+   +----------+
                 ^             ^                  ^ vref ------------------------> vref
            +----------------------------------------------+
  pd ------>| bias_ref: beta multiplier, start-up, vcm      |   pins: pd rst fast buffers
            +----------------------------------------------+
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 2.0 to 3.2 V | cell supply, 2.8 V typical |
| vss | ground | 0 V | substrate and ground |
| inp | analog in | about 0 V DC | one piezo terminal, the other goes to vss |
| out | analog out | vref + pedestal + 0 to 80 mV | averaged output, buffered for a static 10 pF (a sampling ADC input needs a buffer) |
| vref | analog out | about 0.6 V (PTAT) | zero level of out and reference of the channel, loaded by its wiring only (an ADC input on vref needs a buffer) |
| pd | digital in | 0 or vdd | power-down when high |
| rst | digital in | 0 or vdd | precharge of preamp, filter, coupling node and averager when high |
| fast | digital in | 0 or vdd | averager current division removed when high |

The host lowers pd, holds rst and fast high for 20 ms, then lowers both together (release), and
reads out 25 s or more after release. A pedestal holds the zero-input level of out above vref
even under mismatch, so the ADC can use a unipolar range. The pedestal depends on corner, supply
and temperature (25.5 / 33.5 / 40.0 mV at slow_cold / typical / fast_hot, rectifier block bench in
the run of the Results section, schematic), so the host takes its zero-input reading at the supply
and temperature at which it reads out and subtracts it. The datasheet (`doc/datasheet.rst`) gives
the wake-up sequence, the loads on out and vref, and the supply and temperature dependence.

## Results

All figures come from one `signoff run signoff/fangm.toml` at commit 92742ac on 2026-12-21 (33
minutes of wall time, 229 CPU minutes, verdict SIGNOFF OPEN with the three rectifier rows of
`signoff/pending` as its only failures and the three planted faults caught), on the transistor
schematics with ota_bd simulated from its extracted layout in all four filter positions, at
typical (tt, 2.8 V, 27 C), slow_cold (ss, 2.0 V, 0 C, resistors and capacitors high) and fast_hot
(ff, 3.2 V, 70 C, low). Every resistor carries the temperature coefficient and noise that
`build/sim` restores. Band and noise come from `.ac` and `.noise` on the whole channel at an
operating point solved by Newton down to gmin 1.5e-16 / 2.1e-16 / 1e-17 (typical / slow_cold /
fast_hot; the configured gmin is 1e-17). The mismatch rows come from the model's equations fed by
30 fixed-seed samples of short block benches, which leave out the filter's offset, so they give the
model's range and not the part's (the datasheet gives one-off whole-channel runs under mismatch
that read lower). The model row comes from the behavioural model fitted
at each corner (`doc/model.rst`); every other figure is the schematic's. The supply current at
slow_cold and fast_hot comes from `signoff sim signoff/fangm.toml supply --corner C` at the same
commit, as the row itself is set at typical. `signoff run signoff/ota_bd.toml` at the same commit
ends with SIGNOFF PASS (DRC, LVS, extraction, transconductance and its planted fault). The
datasheet (`doc/datasheet.rst`) gives the same figures as min, typical and max.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Supply current, no input | at most 500 nA | 325 nA | 241 nA | 420 nA | met (row at typical) |
| Power-down current | at most 20 nA | 0.023 nA | 0.003 nA | 0.60 nA | met |
| Gain at 8 Hz | 38.5 to 41.5 dB | 40.13 | 39.17 | 40.75 | met |
| THD at 0.95 mVp, 10 Hz, 2.0 V (0 C / 70 C) | at most 1 % | 0.67 / 0.88 | 0.64 / 0.89 | 0.84 / 0.67 | met |
| Input noise, 0.5 to 15 Hz | at most 5 uVrms | 2.23 | | | met |
| Averaged output at 0.1 mVp | within 15 % | -3.4 % | -6.1 % | -3.0 % | met |
| Averaged output at 0.95 mVp | within 15 % | -2.0 % | -4.1 % | -1.8 % | met |
| Whole channel at 0.3 mVp (function) | within 15 % | -2.5 % | | | met |
| Averaged output under mismatch, 0.1 mVp (model, 30 samples) | within 25 % | -14.8 to +2.1 % | | | met |
| Averaged output under mismatch, 0.95 mVp (model, 30 samples) | within 15 % | -4.2 to +5.1 % | | | met |
| Wake-up without mismatch, filter output 50 ms after release | within 5 mV | 3.47 | 1.82 | 3.15 | met |
| Wake-up without mismatch, averaged output drift over 25 s | within 3 mV | -0.07 | +0.18 | -0.19 | met |
| Preamp phase margin (worse of run and precharge) | at least 45 deg | 78.7 | 82.4 | 70.0 | met |
| Rectifier phase margin (worst over its current) | at least 45 deg | 56.5 | 62.2 | 54.8 | met |
| Averager phase margin (normal, fast and dump) | at least 45 deg | 90.1 | 90.1 | 90.1 | met |
| Reference 5 ms after ramp or pd release | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | met |
| Band corners (stretch) | 0.35 to 0.7 and 11 to 20 Hz | 0.51, 17.5 | 0.37, 13.2 | 0.68, 24.1 | upper missed at fast_hot |
| Averaged output at 0.95 mVp, 1.8 V (stretch) | within 15 % | -2.4 % | -4.4 % | | met |
| Model against transistors, worst of 0.1, 0.3 and 0.95 mVp (model) | within 10 % | 2.5 % | 2.5 % | 3.9 % | met |

Rows of the project's own, from the design review (block benches with bias_ref, same run):

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Preamp gain at 8 Hz | 40.7 to 41.7 dB | 41.16 | 40.94 | 41.35 | met |
| Preamp feedback time constant (settled / after release) | 1 to 3 s | 1.96 / 1.87 | 2.63 / 2.71 | 1.24 / 1.16 | met |
| Preamp output DC less vcm at 70 C | within 10 mV | +2.55 | +7.01 | +0.35 | met |
| Preamp output DC shift at 0.95 mVp, 70 C, 2.0 V | within 10 mV | +2.9 | +0.2 | +3.9 | met |
| Rectifier systematic offset | within 0.1 mV | 0.048 | 0.045 | 0.054 | met |
| Rectifier dead zone | at most 0.2 mV | 0.043 | 0.034 | 0.045 | met |
| Rectifier half-wave gain, sourcing / sinking | 0.97 to 1.03 | 0.991 / 0.996 | 0.991 / 0.995 | 0.991 / 0.996 | met |
| Rectifier full scale, sourcing / sinking | at least 50 nA | 61 / 98 | 54 / 67 | 72 / 133 | met |
| Rectified mean at 9.4 mVp, 10 / 15 Hz | within 2 % | -1.76 / -2.50 | -2.40 / -3.38 | -2.01 / -2.66 | missed |
| Rectified mean at 89 mVp, 10 / 15 Hz | within 2 % | -0.88 / -0.99 | -0.97 / -1.15 | -0.93 / -1.04 | met |
| Filter THD added by the rectifier, 0 C / 70 C | at most 0.5 % | 0.41 / 0.14 | 0.41 / 0.19 | 0.52 / 0.13 | missed at fast_hot, 0 C |
| Coupling node shift at 9.4 / 89 mVp | within 0.2 / 1 mV | +0.006 / +0.343 | -0.013 / +0.097 | +0.013 / +0.040 | met |
| Coupling node less vref at rest, 25 s, 70 C | within 0.1 mV | -0.039 | -0.061 | -0.027 | met |
| Coupling time constant | 2 to 5 s | 3.26 | 3.60 | 3.36 | met |
| Averager mean error (89 and 113 mVp, 10 and 15 Hz, worst) | within 2 % | -0.30 | -0.09 | -0.48 | met |
| Averager time constant, step up / down | 3 to 7 s | 4.3 / 4.5 | 6.5 / 6.7 | 3.1 / 3.1 | met |
| Ripple of out at 0.95 mVp, whole channel | at most 1 mVpp | 0.14 | 0.10 | 0.22 | met |
| Averager level shift from leakage at 70 C | within 0.5 mV | -0.138 | -0.109 | -0.133 | met |
| Zero-input out above vref under mismatch (model, 30 samples) | at least 0 | 3.2 to 54.2 mV | | | met |

Every missed row stands in `signoff/pending` with its figure and reason, beside three rows of the
project's own (the preamp's time constant at two corner crossings, the band_high stretch row, and
the CPU time of a 25 s run); `doc/attempts.rst` keeps the attempts on them and `doc/failures.rst`
the causes found. The corner crossings, run outside CI, are in `doc/crossings.rst`, the channel
bench at ten times lower gmin and abstol in `doc/gmin_record.rst`, the CPU time of each bench in
`doc/cpu.rst`, the planted faults in `doc/faults.rst`, and the model's records and the THD sweep in
`doc/model_records.rst` and `doc/records.rst`.

The plots in `doc/` (`model_transfer.png`, `band.png`, `wakeup.png`, `function_typical.png`,
`thd_2v0.png`, `ota_bd_layout.png`) are drawn by the scripts in `scripts/` through `make plots`,
each from the run named in its caption.

## Using it

The tools the project needs are ngspice 45, the SKY130 kit under `PDK_ROOT`, Magic and netgen
(for the layout checks that signoff runs), Python 3 with numpy, scipy, matplotlib, pytest and the
klayout module, GNU make, and `signoff`, the sign-off command installed on the machine. The last
line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | the main job: the whole channel at typical, 25 s at 0.3 mVp and at zero input, and its plot `doc/function_typical.png` (about 7 minutes here, 408 s in the sign-off run of the Results section) |
| `make test` | pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws `build/gds/ota_bd.gds` |
| `make plots RUN=DIR LABEL=TEXT` | redraws every plot and generated table of the datasheet from the `spec` folder of a run |
| `make model-records RUN=DIR LABEL=TEXT` | the model's transfer, response and settling records (`doc/model_records.rst`) |
| `make thd-record` | THD against amplitude at 2.0 V, 0 to 70 C (`doc/records.rst`) |
| `make block BENCH=NAME CORNER=C` | one design deck of `benches/blocks.toml` |
| `make gmin-record` | the channel bench at typical with gmin and abstol ten times lower (`doc/gmin_record.rst`) |

`.ci/run` installs the Python packages and calls `make test`. The sign-off run of the Results
section took 33 minutes on this machine (8 cores), so CI, which adds pytest, the netlists and
`signoff/ota_bd.toml`, runs longer than the 30 minutes it aims at: 35 minutes on a clean clone at 25b65a1 (`doc/cpu.rst`). The other design configurations
(`benches/preamp.toml`, `benches/rectifier.toml`, `benches/crossings.toml`) run with
`signoff sim CONFIG BENCH --corner C`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `filter.spice` and `fangm.spice` are parents that decks include |
| layout/ | `ota_bd.py`, which draws ota_bd with klayout.db |
| benches/ | ngspice decks, one a row; the command benches `smallsignal.py`, `stability.py`, `mismatch.py` and `model.py`; the loop circuits in `benches/loops/`; design and record configurations |
| fangm/ | the measurements of the post scripts, and `spice.py`, which runs the command benches' decks |
| model/ | the behavioural model, one module a block (`doc/model.rst`) |
| scripts/ | the simulation copy of each cell (`sim_netlist.py`), the plots, the model records and the datasheet table |
| signoff/ | the configurations, the locked limits copied unchanged, and `pending` |
| doc/ | datasheet, model, design review, failure notes, attempts on missed rows, planted faults, records, crossing runs, gmin record, CPU record, plots |
| tests/ | pytest for the measurements, the model, the records and the netlist copy, with cases in tests/cases and the planted faults in tests/faults |

Simulation uses `build/sim/CELL.spice`, written by `scripts/sim_netlist.py` from `cells/`. ngspice
evaluates the kit's res_xhigh_po body as a behavioural resistor, which drops its temperature
coefficient and its noise, and whose voltage coefficient gives Newton false solutions at kilovolts.
The copy draws each res_xhigh_po as the kit's subcircuit draws it, with linear resistors that carry
the kit's coefficients, sheet resistance, corner and mismatch and make their own noise; only the
voltage coefficient, under 0.05 % here, is left out. The schematics in `cells/` stay as drawn.

ota_bd is drawn, and its `build/sim` copy comes from Magic's extraction (`signoff extract`), with
the 450-odd segments of each degeneration serpentine joined into one resistor, as LVS merges them,
their inner nets' capacitance split to its ends, and drawn linear as above.
`signoff/ota_bd.toml` checks the layout (DRC, LVS, extraction) and the transconductance on the
joined extraction with the kit's own resistor, whose temperature coefficient ngspice drops; the
channel benches simulate the linear copy.

The channel's DC problem hangs on TOhm pseudo-resistors and picosiemens, and ngspice's own
operating point falls back to its transient op and a false state. The small-signal and loop
benches therefore settle the circuit by a transient from power-up and solve its operating point by
Newton from the settled node voltages, stepping gmin from 1e-13 down to the configured 1e-17
(`fangm/spice.py`); each prints the gmin it reached.
