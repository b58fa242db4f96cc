* gonlock capacitor bank

.subckt gonlock_bank tankp tankn code2 code1 code0 voff vss
xb0 tankp tankn code0 voff vss gonlock_bank_bit n=1
xb1 tankp tankn code1 voff vss gonlock_bank_bit n=2
xb2 tankp tankn code2 voff vss gonlock_bank_bit n=4
.ends gonlock_bank

.subckt gonlock_bank_bit tankp tankn code voff vss n=1
* plates, 26 fF a side a unit
xcp tankp platep cap_cmim w=4.1u l=4.1u m={n}
xcn tankn platen cap_cmim w=4.1u l=4.1u m={n}

* floating switch, its on resistance sets the bank Q near 15 at 0.8 vddl
xms platep gate platen vss sg13_lv_nmos w=8u l=0.13u ng=4 m={n}

* plate pulls to 0 V, wide enough to hold the tank's common mode
xmp platep gate vss vss sg13_lv_nmos w=2u l=0.13u m={n}
xmn platen gate vss vss sg13_lv_nmos w=2u l=0.13u m={n}

* plate bias when off
xrp platep voff vss rhigh w=0.5u l=80u
xrn platen voff vss rhigh w=0.5u l=80u

* gate feed, divided to 0.8 vddl
* An on plate swings up to 0.23 V below ground, so a full vddl on the gate would
* put 1.42 V across the oxide at fast_hot.
xrg code gate vss rhigh w=0.5u l=8u
xrgd gate vss vss rhigh w=0.5u l=32u

* gate held at RF ground
* Without it the tank's common-mode swing couples through the switch and lifts the gate 0.4 V above vddl.
xcg gate vss cap_cmim w=4.5u l=4.5u
.ends gonlock_bank_bit
