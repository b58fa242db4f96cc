* latch clock load

.subckt load_latch inp inn

* Supply the latch
vlatch supply 0 1.8

* Couple the clock in
xcouplep inp clockp cap_cmim w=8u l=8u ; 97 fF, eight times the clock base
xcouplen inn clockn cap_cmim w=8u l=8u
xwireclockp clockp 0 cparasitic c=3f ; bottom plate and base wire
xwireclockn clockn 0 cparasitic c=3f

* Bias the clock bases at 1.15 V
* The clock pair is held 0.2 V into forward collector-base bias, because three levels
* leave the tail sink only about 0.3 V on 1.8 V.
xbiastopp supply clockp 0 rppd w=0.5u l=6.1u ; 3.2 kohm
xbiasbotp clockp 0 0 rppd w=0.5u l=11u ; 5.7 kohm, 2 kohm source with the top
xbiastopn supply clockn 0 rppd w=0.5u l=6.1u
xbiasbotn clockn 0 0 rppd w=0.5u l=11u

* Switch the clock
xclockp track clockp tail 0 npn13G2 Nx=1 ; 1.5 mA, 95 % of peak fT (2.5 mA)
xclockn hold clockn tail 0 npn13G2 Nx=1

* Set the tail with a resistor
* A resistor tail leaves the clock pair 0.3 V where an npn sink saturates at -20 C.
xtail tail 0 0 rppd w=2u l=1.4u ; 200 ohm, 1.5 mA from 0.3 V

* Track D
xtrackp outn supply track 0 npn13G2 Nx=1 ; full tail current, like the clock pair
xtrackn outp datan track 0 npn13G2 Nx=1

* Hold the state
xholdp outn outp hold 0 npn13G2 Nx=1
xholdn outp outn hold 0 npn13G2 Nx=1

* Load the outputs
xloadp supply outp 0 rppd w=2u l=1.3u ; 200 ohm, 0.3 V swing at 1.5 mA
xloadn supply outn 0 rppd w=2u l=1.3u
xwireoutp outp 0 cparasitic c=10f ; next stage and its wire
xwireoutn outn 0 cparasitic c=10f

* Hold D at one
* The true data base sits on the supply and the complement one CML swing below it.
xdatatop supply datan 0 rppd w=0.5u l=3.7u ; 2 kohm
xdatabot datan 0 0 rppd w=0.5u l=19.3u ; 10 kohm, 0.3 V under the supply
.ends load_latch
