* gonlock quadrature stage

.subckt gonlock_quad vcc vss tankp tankn outip outin outqp outqn vquad vsinkq

* Follow the tank
xfollowp vcc tankp drivep vss npn13G2 Nx=2 ; 2.6 mA rest, 1.2 mA peak into the filter
xfollown vcc tankn driven vss npn13G2 Nx=2

* Sink 2.6 mA per side
* Two Nx=10 sinks a side at 0.16 mA an emitter put 47 fF on each drive node, and the
* followers slewed on it, which raised the drive's third harmonic. Two Nx=2 at 0.65 mA
* an emitter put 13 fF there, and the density raises the Vce at which their base
* current reverses. The collector resistor takes their Vce peak lower still and hides
* their capacitance from the drive above fin/2.
xsinkp sinkp vqf emitp vss npn13G2 Nx=2 ; 1.3 mA, the density of their reference vsinkq
xsinkpb sinkp vqf emitp vss npn13G2 Nx=2
xsinkn sinkn vqf emitn vss npn13G2 Nx=2
xsinknb sinkn vqf emitn vss npn13G2 Nx=2
xrsinkp drivep sinkp vss rppd w=1u l=0.97u m=10 ; 32 ohm, 80 mV off the sinks' Vce
xrsinkn driven sinkn vss rppd w=1u l=0.97u m=10
xdegenp emitp vss vss rppd w=1u l=0.97u m=16 ; 20 ohm, the reference's 52 mV drop
xdegenn emitn vss vss rppd w=1u l=0.97u m=16

* Filter each sink group's bias
* Sharing vquad carried each tail's ripple at fin into the others and moved
* I against Q by several degrees.
xrvqf vsinkq vqf vss rppd w=0.5u l=1.8u ; 1 kohm, 4 GHz corner with the MIM
xcvqf vqf vss cap_cmim w=5u l=5u ; 40 fF, small enough to charge before the wake-up window
xrvqi vquad vqi vss rppd w=0.5u l=1.8u
xcvqi vqi vss cap_cmim w=5u l=5u
xrvqq vquad vqq vss rppd w=0.5u l=1.8u
xcvqq vqq vss cap_cmim w=5u l=5u

* Return the joined Q inputs to the drive's level
* Driven at its I inputs alone, each filter stage is an RC-CR pair whose outputs
* lie 90 degrees apart for any RC. The MIM holds the joined inputs at ac ground,
* so that equal loads on the four outputs keep that.
xreturnp drivep qin vss rppd w=0.5u l=7.3u ; 4 kohm
xreturnn driven qin vss rppd w=0.5u l=7.3u
xcqin qin vss cap_cmim w=12u l=12u ; 220 fF

* First filter stage, pole at 29 GHz
* Phase k takes R from input k and C from input k-1.
xr1a drivep a0 vss rppd w=2u l=4.55u ; 620 ohm, half the follower current of 310 ohm
xr1b qin a1 vss rppd w=2u l=4.55u
xr1c driven a2 vss rppd w=2u l=4.55u
xr1d qin a3 vss rppd w=2u l=4.55u
xc1a qin a0 cap_cmim w=2.4u l=2.4u ; 8.9 fF
xc1b drivep a1 cap_cmim w=2.4u l=2.4u
xc1c qin a2 cap_cmim w=2.4u l=2.4u
xc1d driven a3 cap_cmim w=2.4u l=2.4u

* Second filter stage, pole at 32.5 GHz
xr2a a0 b0 vss rppd w=2u l=4.55u
xr2b a1 b1 vss rppd w=2u l=4.55u
xr2c a2 b2 vss rppd w=2u l=4.55u
xr2d a3 b3 vss rppd w=2u l=4.55u
xc2a a3 b0 cap_cmim w=2.25u l=2.25u ; 7.9 fF
xc2b a0 b1 cap_cmim w=2.25u l=2.25u
xc2c a1 b2 cap_cmim w=2.25u l=2.25u
xc2d a2 b3 cap_cmim w=2.25u l=2.25u

* Load the filter outputs equally
* The drive's third harmonic reaches I and Q with phases 90 degrees apart, where a
* delay would keep them 270 apart, and moves their zero crossings against each other.
* An equal MIM on each output is a low-pass that takes the harmonic down more than the
* fundamental and keeps the 90 degrees.
xcloadb0 b0 vss cap_cmim w=2.1u l=2.1u ; 7 fF
xcloadb1 b1 vss cap_cmim w=2.1u l=2.1u
xcloadb2 b2 vss cap_cmim w=2.1u l=2.1u
xcloadb3 b3 vss cap_cmim w=2.1u l=2.1u

* Couple the filter into the amplifiers
* b1 leads b0 by 90 degrees, so b1 and b3 carry I, b0 and b2 carry Q.
xcouplei1 b1 baseip cap_cmim w=6u l=6u ; 55 fF against about 15 fF of base
xcouplei3 b3 basein cap_cmim w=6u l=6u
xcoupleq0 b0 baseqp cap_cmim w=6u l=6u
xcoupleq2 b2 baseqn cap_cmim w=6u l=6u

* Bias the amplifier bases at vcc - 0.35 V
* The bias device sits near vcc while vquad rises at each wake-up, where an npn13G2's
* base current reversed, so it is the high-voltage HBT.
xrlimit vcc vlimit vss rppd w=1u l=6.2u ; 1.7 kohm
xqlimit vlimit vquad elimit vss npn13G2v Nx=1 le=1.2u ; 210 uA at typical, 190 to 230 uA over the corners
xrelimit elimit vss vss rppd w=1u l=0.97u
xcvlimit vlimit vss cap_cmim w=8u l=8u
xrbip vlimit baseip vss rppd w=0.5u l=3.7u ; 2 kohm
xrbin vlimit basein vss rppd w=0.5u l=3.7u
xrbqp vlimit baseqp vss rppd w=0.5u l=3.7u
xrbqn vlimit baseqn vss rppd w=0.5u l=3.7u

* Amplify I
* The filter leaves about 90 mV from 0.5 V of tank swing, too little to switch the limiter alone.
xpreip preon baseip pretaili vss npn13G2 Nx=1 ; 1 mA tail, gain about 2.7 at fin/2
xprein preop basein pretaili vss npn13G2 Nx=1
xpreloadip vcc preop vss rppd w=1u l=2.05u ; 600 ohm, limiter bases 0.3 V below vcc, makes up the filter load's loss
xpreloadin vcc preon vss rppd w=1u l=2.05u
xpretaili pretaili vqi preemiti vss npn13G2 Nx=6
xpredegeni preemiti vss vss rppd w=1u l=0.97u m=6

* Amplify Q
xpreqp preqn baseqp pretailq vss npn13G2 Nx=1
xpreqn preqp baseqn pretailq vss npn13G2 Nx=1
xpreloadqp vcc preqp vss rppd w=1u l=2.05u
xpreloadqn vcc preqn vss rppd w=1u l=2.05u
xpretailq pretailq vqq preemitq vss npn13G2 Nx=6
xpredegenq preemitq vss vss rppd w=1u l=0.97u m=6

* Limit I
xlimitip outin preop taili vss npn13G2 Nx=1 ; 2.4 mA switched, near peak fT
xlimitin outip preon taili vss npn13G2 Nx=1
xloadip vcc outip vss rppd w=2u l=1.7u ; 250 ohm against about 35 fF of latch load
xloadin vcc outin vss rppd w=2u l=1.7u
xtaili taili vqi emiti vss npn13G2 Nx=14
xdegeni emiti vss vss rppd w=1u l=0.97u m=14

* Limit Q
xlimitqp outqn preqp tailq vss npn13G2 Nx=1
xlimitqn outqp preqn tailq vss npn13G2 Nx=1
xloadqp vcc outqp vss rppd w=2u l=1.7u
xloadqn vcc outqn vss rppd w=2u l=1.7u
xtailq tailq vqq emitq vss npn13G2 Nx=14
xdegenq emitq vss vss rppd w=1u l=0.97u m=14

* Add wire load
xwirea0 a0 vss cparasitic c=1f
xwirea1 a1 vss cparasitic c=1f
xwirea2 a2 vss cparasitic c=1f
xwirea3 a3 vss cparasitic c=1f
xwireb0 b0 vss cparasitic c=1f
xwireb1 b1 vss cparasitic c=1f
xwireb2 b2 vss cparasitic c=1f
xwireb3 b3 vss cparasitic c=1f
.ends gonlock_quad
