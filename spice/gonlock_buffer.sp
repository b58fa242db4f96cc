* gonlock output buffer

.subckt gonlock_buffer vcc vss inp inn outp outn vbuf

* Follow the tank
xfollowp vcc inp outp vss npn13G2 Nx=2 ; 2.5 mA rest, 4.6 mA slewing peak, under the 5 mA peak-fT current
xfollown vcc inn outn vss npn13G2 Nx=2

* Sink 2.4 mA per side
* A sink conducts at the output's peak, 1.52 V of Vce at 1.89 V and -20 C, above the
* npn13G2's open-base 1.4 V. The high-voltage HBT (modelled to 2.5 V) carries it, and its
* slower fall at the trough keeps the followers below 1.4 V too.
xsinkp outp vbuf emitp vss npn13G2v Nx=4 le=5u ; 29 fF against 24 fF for an Nx=10 npn13G2, 6 % short at 0.3 V
xsinkn outn vbuf emitn vss npn13G2v Nx=4 le=5u
xdegenp emitp vss vss rppd w=1u l=0.97u m=10 ; ten copies of the leg's 320 ohm resistor, same 80 mV drop
xdegenn emitn vss vss rppd w=1u l=0.97u m=10
.ends gonlock_buffer
