* gonlock output buffer

.subckt gonlock_buffer vcc vss inp inn outp outn vbuf

* Follow the tank
xfollowp vcc inp outp vss npn13G2 Nx=2 ; 2.5 mA rest, 4.6 mA slewing peak, under the 5 mA peak-fT current
xfollown vcc inn outn vss npn13G2 Nx=2

* Sink 2.5 mA per side
xsinkp outp vbuf emitp vss npn13G2 Nx=10 ; ten times the Nx=1 leg on vbuf, same current density
xsinkn outn vbuf emitn vss npn13G2 Nx=10
xdegenp emitp vss vss rppd w=1u l=0.97u m=10 ; ten copies of the leg's 320 ohm resistor, same 80 mV drop
xdegenn emitn vss vss rppd w=1u l=0.97u m=10

* Add wire load
xwireinp inp vss cparasitic c=4f ; short run from the tank
xwireinn inn vss cparasitic c=4f
xwireoutp outp vss cparasitic c=6f ; run to the latch
xwireoutn outn vss cparasitic c=6f
.ends gonlock_buffer
