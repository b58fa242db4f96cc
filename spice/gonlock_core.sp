* gonlock core

.include gonlock_pair.sp
.include gonlock_injector.sp
.include gonlock_bank.sp
.include gonlock_varactor.sp

.subckt gonlock_core tankp tankn rfin code2 code1 code0 vfine vtail vbase voff vss
xpair tankp tankn p vbase vss gonlock_pair
xinj p rfin vtail vss gonlock_injector
xbank tankp tankn code2 code1 code0 voff vss gonlock_bank
xvar tankp tankn vfine vss gonlock_varactor

* tank shunt, sets the loaded Q near 3.5
xrq tankp tankn vss rppd w=2u l=3u

* fixed tank capacitance, puts code 3 near 61.5 GHz at typical
xcfix tankp tankn cap_cmim w=5.95u l=5.95u

* wire load estimates
xcwp tankp vss cparasitic c=15f
xcwn tankn vss cparasitic c=15f
xcwq p vss cparasitic c=5f
.ends gonlock_core
