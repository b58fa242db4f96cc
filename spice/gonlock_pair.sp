* gonlock switching pair

.subckt gonlock_pair tankp tankn p vbase vss
* pair, 5.5 mA tail, 0.7 mA an emitter at peak
xq1 tankp bp p vss npn13G2 Nx=4
xq2 tankn bn p vss npn13G2 Nx=4

* base coupling, k about 0.6 against the base's own capacitance
xcc1 tankn bp cap_cmim w=6u l=6u
xcc2 tankp bn cap_cmim w=6u l=6u

* base bias, 2.2 k so the coupling corner sits far below fin/2
xrb1 vbase bp vss rppd w=0.5u l=4u
xrb2 vbase bn vss rppd w=0.5u l=4u

* base bias bypass, 17 ohm at fin
* Undecoupled, vbase carried 0.22 V peak to peak at fin from the two base resistors.
xcvb vbase vss cap_cmim w=10u l=10u
.ends gonlock_pair
