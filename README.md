# fangm

fangm is a hard macro for the activity-sensor channel of a rate-adaptive pacemaker on SKY130. It
takes one terminal of a piezoelectric accelerometer (1.5 pC/g into 550 pF), amplifies and band-limits
the 0.5 to 15 Hz motion signal, rectifies it in current mode and averages it over 5 s, and hands a
quasi-DC level to a slow 10-bit ADC. Every device is a g5v0d10v5 transistor, a res_xhigh_po resistor
or a MIM capacitor, and the channel runs from 2.0 to 3.2 V over 0 to 70 C.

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
| out | analog out | vref + pedestal + 0 to 80 mV | averaged output, buffered, drives the ADC (10 pF) |
| vref | analog out | about 0.6 V (PTAT) | zero level of out, for a pseudo-differential ADC |
| pd | digital in | 0 or vdd | power-down when high |
| rst | digital in | 0 or vdd | precharge of preamp, filter, coupling node and averager when high |
| fast | digital in | 0 or vdd | averager current division removed when high |

The host lowers pd, holds rst and fast high for 20 ms, then lowers both together (release). A fixed
pedestal of about 10 mV holds the zero-input level of out above vref, so the ADC can use a
unipolar range; the pedestal cancels in every figure taken less the zero-input value.

## Results

All figures come from the transistor schematics (no layout is extracted yet), from one
`signoff run signoff/fangm.toml` on 2026-12-20, at typical (tt, 2.8 V, 27 C), slow_cold (ss, 2.0 V,
0 C, resistors and capacitors high) and fast_hot (ff, 3.2 V, 70 C, low). Every resistor carries the
temperature coefficient and noise that `build/sim` restores. Band and noise come from the front end
with the rectifier replaced by its input load, because the whole channel has no DC operating point
that ngspice finds at gmin 1e-17; every other figure comes from the whole channel or the named block.
The preamp's run-mode loop in the stability bench is solved at gmin 1e-12, because its operating
point at 1e-17 can fall onto a false state at slow_cold; 1 pS is small against Cf at its 50 to 90 Hz
crossover, but the figure is not taken at the gmin the other benches use.
No figure comes from the model, which is not built yet.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Supply current, no input | at most 500 nA | 269 nA | | | met |
| Power-down current | at most 20 nA | 0.014 nA | 0.0006 nA | 0.47 nA | met |
| Gain at 8 Hz | 38.5 to 41.5 dB | 39.07 | 37.42 | 39.86 | missed at slow_cold |
| THD at 0.95 mVp, 10 Hz, 2.0 V (0 C / 70 C) | at most 1 % | 2.96 / 3.44 | 3.47 / 3.43 | 2.47 / 4.37 | missed |
| Input noise, 0.5 to 15 Hz (front end) | at most 5 uVrms | 2.00 | | | met |
| Averaged output at 0.1 mVp | within 15 % | -23.4 % | -16.1 % | -21.9 % | missed |
| Averaged output at 0.95 mVp | within 15 % | +10.2 % | +17.5 % | +42.4 % | missed |
| Whole channel at 0.3 mVp (function) | within 15 % | -11.8 % | | | met |
| Wake-up, filter output 50 ms after release | within 5 mV | 12.4 | 9.3 | 19.5 | missed |
| Wake-up, averaged output drift over 25 s | within 3 mV | -3.81 | -2.62 | -2.76 | missed at typical |
| Preamp phase margin (worse of run and precharge) | at least 45 deg | 75.3 | 72.1 | 73.8 | met |
| Rectifier phase margin (worst over its current) | at least 45 deg | 45.2 | 0 | 37.0 | missed |
| Averager phase margin (normal and fast) | at least 45 deg | 90.3 | 85.4 | 90.3 | met |
| Reference 5 ms after ramp or pd release | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | met |
| Band corners (stretch) | 0.35 to 0.7 and 11 to 20 Hz | 0.48, 15.0 | 0.33, 10.4 | 2.08, 23.2 | printed |
| Averaged output at 0.95 mVp, 1.8 V (stretch) | within 15 % | +13.1 % | +16.9 % | | printed |
| Model agreement, mismatch rows | 10 %, 25 % and 15 % | | | | not built |

Rows of our own, from the design review (block benches with bias_ref, same run):

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Preamp output DC less vcm at 70 C | within 10 mV | -2.31 | -1.86 | -2.60 | met |
| Rectifier systematic offset | within 0.1 mV | -0.84 | -1.14 | -0.73 | missed |
| Rectifier dead zone | at most 1 mV | 1.47 | 2.10 | 1.11 | missed |
| Averager level shift from leakage at 70 C | within 0.5 mV | -0.019 | +0.013 | -0.056 | met |
| Coupling time constant | 2 to 5 s | 3.67 | 4.22 | 2.76 | met |

Every missed row stands in `signoff/pending` with its reason, and `doc/failures.rst` keeps the causes
found so far. `doc/function_typical.png`, drawn by `scripts/plot_function.py` through `make run`, shows the
function bench: filter output and out at 0.3 mVp
and at zero input. out still carries ripple at 20 Hz (8 mVpp at 0.3 mVp), so the averaged levels
above are means over the last tone cycle before 25 s.

## Using it

The tools the project needs are ngspice 45, the SKY130 kit under `PDK_ROOT`, Magic and netgen
(for the layout checks that signoff runs), Python 3 with numpy, scipy, matplotlib, pytest and the
klayout module, GNU make, and `signoff`, the sign-off command installed on the machine. The last
line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | the whole channel at typical, 25 s at 0.3 mVp and at zero input, and its plot `doc/function_typical.png` |
| `make test` | pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws `build/gds/ota_bd.gds` |
| `make plots` | redraws `doc/ota_bd_layout.png` from the GDS |
| `make block BENCH=NAME CORNER=C` | one design deck of `benches/blocks.toml` |

`.ci/run` installs the Python packages and calls `make test`. The other design configurations
(`benches/preamp.toml`, `benches/rectifier.toml`, `benches/crossings.toml`) run with
`signoff sim CONFIG BENCH --corner C`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `filter.spice` and `fangm.spice` are parents that decks include |
| layout/ | `ota_bd.py`, which draws ota_bd with klayout.db |
| benches/ | ngspice decks, one a row; the command benches `smallsignal.py`, `stability.py` and `mismatch.py`; the loop circuits in `benches/loops/`; design configurations |
| fangm/ | the measurements of the post scripts, and `spice.py`, which runs the command benches' decks |
| model/ | the rectifier and averager equations that the mismatch bench applies |
| scripts/ | the simulation copy of each cell (`sim_netlist.py`) and the plots |
| signoff/ | the configurations, the locked limits copied unchanged, and `pending` |
| doc/ | design review, failure notes, crossing runs, CPU record, plots |
| tests/ | pytest for the measurements, the model and the netlist copy, with cases in tests/cases |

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
