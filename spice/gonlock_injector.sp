* gonlock tail injector

.subckt gonlock_injector p rfin vtail vss
* tail, six emitters mirror the one-emitter reference in the bias
* 0.9 mA an emitter sits near peak fT, which the injection needs at 85 C.
xq3 p b3 vss vss npn13G2 Nx=6

* input divider, about 1/8 of the pin swing reaches the base
xcin rfin b3 cap_cmim w=4u l=4u
xcsh b3 vss cap_cmim w=3u l=3u

* base feed, 1 k, matched by six times this in the reference
xrb b3 vtail vss rppd w=1u l=3.5u
.ends gonlock_injector
