* gonlock tail injector

.subckt gonlock_injector p rfin vtail vss
* tail, six emitters mirror the one-emitter reference in the bias
* 0.9 mA an emitter sits near peak fT, which the injection needs at 85 C.
xq3 p b3 vss vss npn13G2 Nx=6

* input divider, about a tenth of the pin swing reaches the base
* More drive rectifies in Q3: at 4 um the tail rose 49 % under drive, at 2.9 um 24 %.
xcin rfin b3 cap_cmim w=2.9u l=2.9u
xcsh b3 vss cap_cmim w=3u l=3u

* base feed, 1 k, matched by six times this in the reference
xrb b3 vtail vss rppd w=1u l=3.5u
.ends gonlock_injector
