* gonlock core

.include gonlock_pair.sp
.include gonlock_injector.sp
.include gonlock_bank.sp
.include gonlock_varactor.sp

.subckt gonlock_core tankp tankn rfin code2 code1 code0 vfine vtail vbase voff vvar vlow vss
xpair tankp tankn p vbase vss gonlock_pair
xinj p rfin vtail vss gonlock_injector
xbank tankp tankn code2 code1 code0 voff vlow vss gonlock_bank
xvar tankp tankn vfine vvar vss gonlock_varactor

* tank shunt, sets the loaded Q near 3.5
xrq tankp tankn vss rppd w=2u l=3u

* fixed tank capacitance, puts code 3 near 61.5 GHz at typical on the extracted core
* Split to vss, so the same capacitance also loads the common mode, where the pair
* drives the tail current at fin (37 ohm at 61.5 GHz as one differential MIM).
xcfixp tankp vss cap_cmim w=7.1u l=7.1u
xcfixn tankn vss cap_cmim w=7.1u l=7.1u

.ends gonlock_core
