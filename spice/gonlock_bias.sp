* gonlock bias

.subckt gonlock_bias vcc vss en iref vtail vbase voff vvar vlow vbuf quad vquad
* reference diode, 100 uA from the pin
xqd iref iref es vss npn13G2 Nx=1

* one enable switch under every npn leg
* Sharing it keeps the legs' emitters at one voltage, so the ratios hold.
xsen es en vss vss sg13_hv_nmos w=40u l=0.45u ng=8 ; 400 uA at 1.14 V gate, tens of mV

* pmos mirror feed, 200 uA
xqf pg iref es vss npn13G2 Nx=2
xmpd pg pg vcc vcc sg13_hv_pmos w=16u l=0.45u ng=4 ; low overdrive keeps qf out of saturation at slow_cold

* tail reference, 920 uA, one emitter against the injector's six
xmpt vtail pg vcc vcc sg13_hv_pmos w=74u l=0.45u ng=18
xqt vtail bt vss vss npn13G2 Nx=1
xrbt vtail bt vss rppd w=1u l=21u ; six times the injector's base resistor, cancels its base current

* buffer reference, 250 uA into one high-voltage emitter
xmpb vbuf pg vcc vcc sg13_hv_pmos w=20u l=0.45u ng=5
xqb vbuf vbuf eb vss npn13G2v Nx=1 le=1.6u ; the sinks' device, sized for their 2.4 mA at typical
xreb eb vss vss rppd w=1u l=0.97u ; 320 ohm, 80 mV leaves the sinks headroom at the output trough

* plate bias, 100 uA into 4 k
* 0.4 V keeps an off plate, which follows the tank's full swing, inside the
* lv limit at code 0 and fast_hot, -20 C.
xmpo voff pg vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2
xro voff vss vss rppd w=1u l=15.2u

* bank pull rail, 100 uA into 2 k
xmpl vlow pg vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2
xrl vlow vss vss rppd w=1u l=7.5u

* varactor gate bias, 50 uA into 12 k
xmpv vvar pg vcc vcc sg13_hv_pmos w=4u l=0.45u
xrv vvar vss vss rppd w=1u l=45.6u

* pair base bias, 100 uA across 0.5 k below vcc
* Sitting close to vcc lifts node P, which keeps the injector out of saturation.
xrvb vcc vbase vss rppd w=1u l=1.65u
xqv vbase iref es vss npn13G2 Nx=1

* quadrature feed, 100 uA from iref while en and quad are high
* A leg of its own with a small pmos diode follows iref faster than pg, which
* every mirror loads, so that the stage runs before the 3 ns wake-up window opens.
xqfq pq iref eqf vss npn13G2 Nx=1
xsquad eqf quad es vss sg13_hv_nmos w=100u l=0.45u ng=20 ; 8 mV, so the leg runs 15 % under the 100 uA diode
xmpqd pq pq vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2

* quadrature reference, 380 uA into two emitters
xmpq vquad pq vcc vcc sg13_hv_pmos w=36u l=0.45u ng=9 ; 4.5 times the diode
xqq vquad vquad eq vss npn13G2 Nx=2
xreq eq vss vss rppd w=1u l=0.97u m=2 ; 160 ohm, the buffer reference's 80 mV
.ends gonlock_bias
