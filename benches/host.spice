* HOST, PIEZO AND ADC AROUND FANGM
* Power-up and wake-up: the supply ramps in 0.5 ms with pd high, pd falls at 1 ms, and rst and fast
* fall together 20 ms later (release). Transient decks start from zero with uic, because the
* operating point of a powered-down channel at gmin 1e-17 is not unique and ngspice may settle on a
* different one in each run. With asleep = 0 the supply is steady and the pins start in run mode,
* for small-signal decks. The piezo is its Thevenin form, a tone source behind 550 pF, which is the
* charge source 1.5 pC/g into 550 pF.
.include cells/filter.spice
.include cells/fangm.spice

* Trapezoidal integration rings from step to step after each class-B crossover of the rectifier
* and inflates the vref ripple, so the transient decks integrate with gear. At the default reltol
* of 1e-3, Newton accepted a false state of the preamp at one such crossover in two of three 25 s
* runs, so these decks converge ten times tighter.
* The 25 s runs at zero input step up to 10 ms, as the channel then only settles. Runs with a tone
* keep 1 ms steps, because at 2 ms the filter amplitude read from the stored points fell by 0.17 %
* and out by 0.15 mV.
.option method=gear reltol=1e-4
.param wake = 1m
.param release = {wake + 20m}
.param amp = 0
.param tone = 10
.param phase = 0
.param asleep = 1

vsup vdd 0 dc {vdd} pwl(0 {vdd*(1 - asleep)} 0.5m {vdd})
vpd pd_host 0 pwl(0 0 0.5m {vdd*asleep} {wake} {vdd*asleep} {wake + 1u} 0)
vrst rst_host 0 pwl(0 0 0.5m {vdd*asleep} {release} {vdd*asleep} {release + 1u} 0)
rpd pd_host pd 10k
rrst rst_host rst 10k
rfast rst_host fast 10k

vpiezo piezo 0 dc 0 ac 1 sin(0 {amp} {tone} 0 0 {phase})
cpiezo piezo inp 550p

xdut vdd 0 inp out vref pd rst fast fangm
cadc out 0 10p
