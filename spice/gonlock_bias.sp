* gonlock bias

.subckt gonlock_bias vcc vss en iref vtail vbase voff vvar vlow vbuf quad vquad vsinkq
* reference diode, 100 uA from the pin
xqd iref iref es vss npn13G2 Nx=1

* buffer the enable, nothing drawn while disabled
* Loading the pin itself with the kicks below slowed en through the driver's 1 k, and
* the kick into iref then went on for a nanosecond, holding every leg 10 to 20 % high.
xinvp enb en vcc vcc sg13_hv_pmos w=1u l=1u ; weak, en high leaves it near threshold
xinvn enb en vss vss sg13_hv_nmos w=24u l=0.45u ng=6 ; pulls the pg kick down within about 0.1 ns
xbufp enbuf enb vcc vcc sg13_hv_pmos w=32u l=0.45u ng=8 ; lifts the switch gate and the iref kick within about 0.2 ns
xbufn enbuf enb vss vss sg13_hv_nmos w=2u l=0.45u

* kick the pin up with the buffered enable edge
* From its 100 uA alone the pin's 100 fF takes about 0.85 ns to reach a Vbe. The MIM
* puts most of that charge on it at the edge, and the diodes take up any excess.
xckick enbuf iref cap_cmim w=7u l=7u ; 78 fF, lifts the pin about 0.55 V, short of a Vbe at every corner

* one enable switch under every npn leg
* Sharing it keeps the legs' emitters at one voltage, so the ratios hold.
xsen es enbuf vss vss sg13_hv_nmos w=80u l=0.45u ng=16 ; 700 uA at 25 mV, which keeps the pin quick after its kick

* pmos mirror feed, 400 uA
* The feed slews pg from vcc at each wake-up, so its current sets how soon every pmos rail follows.
xqf pg iref es vss npn13G2 Nx=4 ; 0.8 K warmer, like the diode
xmpd pg pg vcc vcc sg13_hv_pmos w=32u l=0.45u ng=8 ; low overdrive keeps qf out of saturation at slow_cold

* kick pg down with the inverted enable edge
* The falling edge takes pg most of the way to its 1.2 V below vcc before qf conducts.
xcpg enb pg cap_cmim w=13u l=13u ; 260 fF against about 300 fF on pg

* tail reference, 920 uA, one emitter against the injector's six
* qt runs 0.15 V above its base line, so that it warms as much as the injector (about
* 10.7 K at typical), whose Nx=6 heats 1.2 times as much at the same density and Vce.
xmpt tailc pg vcc vcc sg13_hv_pmos w=86u l=0.45u ng=21 ; 920 uA into qt and 100 uA into the shift
xqt tailc bt vss vss npn13G2 Nx=1
xrls tailc vtail vss rppd w=1u l=5.6u ; 1.5 kohm level shift
xrsink vtail vss vss rppd w=1u l=33u ; 8.8 kohm, 100 uA through the shift
xrbt vtail bt vss rppd w=1u l=21u ; six times the injector's base resistor, cancels its base current

* buffer reference, 250 uA into one high-voltage emitter
xmpb vbuf pg vcc vcc sg13_hv_pmos w=20u l=0.45u ng=5
xqb vbuf vbuf eb vss npn13G2v Nx=1 le=1.6u ; the sinks' device, sized for their 2.4 mA at typical
xreb eb vss vss rppd w=1u l=0.97u ; 320 ohm, 80 mV leaves the sinks headroom at the output trough

* rail reference, 100 uA down two 2 k steps to a diode
xmpr railref pg vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2
xrrh railref raillow vss rppd w=1u l=7.5u
xrrl raillow raildiode vss rppd w=1u l=7.5u
xqr raildiode raildiode vss vss npn13G2v Nx=1 le=1.6u ; the followers' device at their 100 uA an emitter

* plate bias, a follower at 0.4 V with 200 uA into 2 k
* 0.4 V keeps an off plate, which follows the tank's full swing, inside the
* lv limit at code 0 and fast_hot, -20 C. The follower charges the off plates
* (about 0.4 pF at code 0) within the wake-up. Its Vce reaches 1.5 V, beyond the
* npn13G2's open-base 1.4 V, so both rail followers are npn13G2v.
xqo vcc railref voff vss npn13G2v Nx=2 le=1.6u
xro voff vss vss rppd w=1u l=7.5u

* bank pull rail, a follower at 0.2 V with 500 uA into 400 ohm
* Each on plate passes its bias current (up to 170 uA) from voff into this rail, about
* 0.73 mA at code 7. Past 500 uA the follower turns off and the load alone holds the
* rail, which then rises to about 0.23 V at code 7. The follower also charges the
* rail's 290 fF bypass in the core.
xql vcc raillow vlow vss npn13G2v Nx=5 le=1.6u
xrl vlow vss vss rppd w=1u l=1.5u

* varactor gate bias, 100 uA into 6 k
xmpv vvar pg vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2
xrv vvar vss vss rppd w=1u l=22.8u

* pair base bias, 100 uA across 0.5 k below vcc
* Sitting close to vcc lifts node P, which keeps the injector out of saturation.
xrvb vcc vbase vss rppd w=1u l=1.65u
xrvc vbase vcollect vss rppd w=1u l=30u ; 8 kohm, brings qv to the diode's Vce, so both warm alike
xqv vcollect iref es vss npn13G2 Nx=1

* quadrature feed from iref while en and quad are high
* The stage's legs take a diode of their own, switched at its npn, because a pmos
* switch in a leg's drain drops too much to keep the mirror in saturation.
xqfq pq iref eqf vss npn13G2 Nx=2
xsquad eqf quad es vss sg13_hv_nmos w=100u l=0.45u ng=20 ; its drop runs the leg at about 155 uA
xmpqd pq pq vcc vcc sg13_hv_pmos w=16u l=0.45u ng=4 ; pg's density

* kick pq down with the inverted enable edge
* From the feed alone pq took every quadrature current past 2.5 ns. The pull-up holds
* pq at vcc with quad low, so that the kick cannot start the stage.
xcpq enb pq cap_cmim w=12u l=12u ; 220 fF against about 250 fF on pq
xmpqoff pq quad vcc vcc sg13_hv_pmos w=1u l=2u ; a few nA at quad high

* quadrature reference, 380 uA into two emitters
xmpq vquad pq vcc vcc sg13_hv_pmos w=40u l=0.45u ng=10 ; 2.5 times the diode
xqq vquad vquad eq vss npn13G2 Nx=2
xreq eq vss vss rppd w=1u l=0.97u m=2 ; 160 ohm, the buffer reference's 80 mV

* quadrature sink reference, 710 uA into one emitter
* The followers' sinks run at 0.65 mA an emitter, more than three times the tails'
* density, so they take their own diode near that density rather than a ratio off vquad
* that would move with temperature.
xmps vsinkq pq vcc vcc sg13_hv_pmos w=74u l=0.45u ng=20 ; 4.6 times the diode
xqs vsinkq vsinkq es2 vss npn13G2 Nx=1 ; the sinks' density
xrs es2 vss vss rppd w=1u l=0.97u m=4 ; 80 ohm
.ends gonlock_bias
