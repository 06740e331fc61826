* HOST, PIEZO AND ADC AROUND FANGM
* Wake-up sequence: pd falls at 1 ms, rst and fast fall together 20 ms later (release_s). With
* asleep = 0 the pins start in run mode, for small-signal decks. The piezo
* is its Thevenin form, a tone source behind 550 pF, which is the charge source 1.5 pC/g into 550 pF.
.include cells/filter.spice
.include cells/fangm.spice
.param wake = 1m
.param release = {wake + 20m}
.control
echo "release_s = 0.021"
.endc
.param amp = 0
.param tone = 10
.param asleep = 1

vsup vdd 0 {vdd}
vpd pd_host 0 pwl(0 {vdd*asleep} {wake} {vdd*asleep} {wake + 1u} 0)
vrst rst_host 0 pwl(0 {vdd*asleep} {release} {vdd*asleep} {release + 1u} 0)
rpd pd_host pd 10k
rrst rst_host rst 10k
rfast rst_host fast 10k

vpiezo piezo 0 dc 0 ac 1 sin(0 {amp} {tone})
cpiezo piezo inp 550p

xdut vdd 0 inp out vref pd rst fast fangm
cadc out 0 10p
