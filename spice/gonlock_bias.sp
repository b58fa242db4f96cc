* gonlock bias

.subckt gonlock_bias vcc vss en iref vtail vbase voff vbuf
* reference diode, 100 uA from the pin
xqd iref iref ed vss npn13G2 Nx=1
xsd0 ed en vss vss sg13_hv_nmos w=4u l=0.45u

* pmos mirror feed, 200 uA
xqf pg iref ef vss npn13G2 Nx=2
xsf0 ef en vss vss sg13_hv_nmos w=8u l=0.45u
xmpd pg pg vcc vcc sg13_hv_pmos w=4u l=0.45u ng=2

* tail reference, 550 uA, one emitter against the injector's ten
xmpt vtail pg vcc vcc sg13_hv_pmos w=14.6u l=0.45u ng=4
xqt vtail bt vss vss npn13G2 Nx=1
* base current compensation, ten times the injector's base resistor
xrbt vtail bt vss rppd w=1u l=35u

* buffer reference, 250 uA into one emitter
xmpb vbuf pg vcc vcc sg13_hv_pmos w=7u l=0.45u ng=2
xqb vbuf vbuf eb vss npn13G2 Nx=1
xreb eb vss vss rppd w=1u l=2.85u

* plate and varactor bias, one vbe
xmpo voff pg vcc vcc sg13_hv_pmos w=2u l=0.45u
xqo voff voff vss vss npn13G2 Nx=1

* pair base bias, 100 uA across 2.5 k below vcc
xrvb vcc vbase vss rppd w=1u l=5.6u
xqv vbase iref ev vss npn13G2 Nx=1
xsv0 ev en vss vss sg13_hv_nmos w=4u l=0.45u
.ends gonlock_bias
