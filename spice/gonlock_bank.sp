* gonlock capacitor bank

.subckt gonlock_bank tankp tankn code2 code1 code0 voff vss
xb0 tankp tankn code0 voff vss gonlock_bank_bit n=1
xb1 tankp tankn code1 voff vss gonlock_bank_bit n=2
xb2 tankp tankn code2 voff vss gonlock_bank_bit n=4
.ends gonlock_bank

.subckt gonlock_bank_bit tankp tankn code voff vss n=1
* plates, 21 fF a side a unit
xcp tankp platep cap_cmim w=4.1u l=4.1u m={n}
xcn tankn platen cap_cmim w=4.1u l=4.1u m={n}

* floating switch, its on resistance sets the bank Q near 15
xms platep gate platen vss sg13_lv_nmos w=5.2u l=0.13u ng=4 m={n}

* plate pulls to 0 V, sized only for DC
xmp platep gate vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn platen gate vss vss sg13_lv_nmos w=0.3u l=0.13u

* plate bias when off, and gate feed
xrp platep voff vss rhigh w=0.5u l=40u
xrn platen voff vss rhigh w=0.5u l=40u
xrg code gate vss rhigh w=0.5u l=8u
.ends gonlock_bank_bit
