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

RESULTS_TABLE

## Using it

The tools the project needs are ngspice 45, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy,
scipy, matplotlib and pytest, GNU make, and `signoff`, the sign-off command installed on the
machine. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | the whole channel at typical, 25 s at 0.3 mVp and at zero input, and its plot `doc/function_typical.png` |
| `make test` | pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs the Python packages and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `filter.spice` and `fangm.spice` are parents that decks include |
| benches/ | ngspice decks, one a row, and the block decks of the design review |
| fangm/ | the measurements that the post scripts of the decks use |
| scripts/ | the simulation copy of each cell (`sim_netlist.py`) and the plot |
| signoff/ | the configuration, the locked limits copied unchanged, and `pending` |
| doc/ | design review, failure notes, CPU record, plots |
| tests/ | pytest for the measurements, with cases in tests/cases |

Simulation uses `build/sim/CELL.spice`, written by `scripts/sim_netlist.py` from `cells/`. ngspice
evaluates the kit's res_xhigh_po body as a behavioural resistor, which drops its temperature
coefficient and its noise. The copy scales each body length by a factor that
`benches/xhigh_tc.spice` computes from the run's temperature, and adds the thermal noise of a
plain resistor of the same value. The schematics in `cells/` stay as drawn.
