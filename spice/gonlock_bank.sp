* gonlock capacitor bank

.subckt gonlock_bank tankp tankn code2 code1 code0 voff vlow vss
xb0 tankp tankn code0 voff vlow vss gonlock_bank_bit n=1
xb1 tankp tankn code1 voff vlow vss gonlock_bank_bit n=2
xb2 tankp tankn code2 voff vlow vss gonlock_bank_bit n=4

* pull rail bypass, 10 ohm at fin for the plates' common-mode current
xcvl vlow vss cap_cmim w=14u l=14u
.ends gonlock_bank

.subckt gonlock_bank_bit tankp tankn code voff vlow vss n=1
* plates, 26 fF a side a unit
xcp tankp platep cap_cmim w=4.1u l=4.1u m={n}
xcn tankn platen cap_cmim w=4.1u l=4.1u m={n}

* floating switch, its on resistance sets the bank Q near 15 at vddl - vlow
* An odd finger count gives each plate one outer diffusion, so both see the same junction capacitance.
xms platep gate platen vss sg13_lv_nmos w=8u l=0.13u ng=5 m={n}

* plate pulls to vlow, wide enough to hold the tank's common mode
* An on plate swings about 0.14 V below its pull, so pulling to 0.2 V rather than
* vss keeps the gate, at vddl, inside the lv limit at fast_hot.
xmp platep gate vlow vss sg13_lv_nmos w=2u l=0.13u m={n}
xmn platen gate vlow vss sg13_lv_nmos w=2u l=0.13u m={n}

* plate bias when off
xrp platep voff vss rhigh w=0.5u l=80u
xrn platen voff vss rhigh w=0.5u l=80u

* gate feed, a pure gate load on the code pin
xrg code gate vss rhigh w=0.5u l=8u

* gate held at RF ground
* Without it the tank's common-mode swing couples through the switch and lifts the gate 0.4 V above vddl.
xcg gate vss cap_cmim w=4.5u l=4.5u m={n}
.ends gonlock_bank_bit
