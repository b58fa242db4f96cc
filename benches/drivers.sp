* gonlock bench drivers

* 0 dBm available from 50 ohm, ramped in over 50 ps
.subckt bench_rf out vpeak=0.632 fin=61.5e9
bsine sine 0 v = {vpeak}*sin(6.283185307179586*{fin}*time)*min(time/50p,1)
rsource sine out 50
.ends bench_rf

* static logic level from vddl through 1 k
.subckt bench_level out level=1
vlevel drive 0 {level*vddl}
rlevel drive out 1k
.ends bench_level

* rising logic edge, 20 ps, through 1 k
.subckt bench_edge out ton=0.1n
vedge drive 0 pwl(0 0 {ton} 0 {ton+20p} {vddl})
redge drive out 1k
.ends bench_edge

* reference current, 1 Mohm source resistance, 100 fF of SoC wiring
.subckt bench_iref out
iref 0 out dc 100u
rsource out 0 1meg
cwire out 0 100f
.ends bench_iref

* reference current gated with en
.subckt bench_iref_edge out ton=0.1n
iref 0 out pwl(0 0 {ton} 0 {ton+20p} 100u)
rsource out 0 1meg
cwire out 0 100f
.ends bench_iref_edge

* enable rising at twake, low from toff to ton
.subckt bench_wake out twake=0.1n toff=1n ton=3n
vwake drive 0 pwl(0 0 {twake} 0 {twake+20p} {vddl} {toff} {vddl} {toff+20p} 0 {ton} 0 {ton+20p} {vddl})
rwake drive out 1k
.ends bench_wake

* reference current gated with the same enable
.subckt bench_iref_wake out twake=0.1n toff=1n ton=3n
iref 0 out pwl(0 0 {twake} 0 {twake+20p} 100u {toff} 100u {toff+20p} 0 {ton} 0 {ton+20p} 100u)
rsource out 0 1meg
cwire out 0 100f
.ends bench_iref_wake
