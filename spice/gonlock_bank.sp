* gonlock capacitor bank

.subckt gonlock_bank tankp tankn code2 code1 code0 voff vlow vss
* binary bits, one device of each kind a bit, scaled by area and width
xb0 tankp tankn code0 voff vlow vss gonlock_bank_bit wplate=4.1u wswitch=8u fingers=1 wpull=2u wgate=9u wbias=0.75u
xb1 tankp tankn code1 voff vlow vss gonlock_bank_bit wplate=5.8u wswitch=16u fingers=3 wpull=4u wgate=12.7u wbias=1u
xb2 tankp tankn code2 voff vlow vss gonlock_bank_bit wplate=8.2u wswitch=32u fingers=5 wpull=8u wgate=18u wbias=1.5u

* pull rail bypass, 10 ohm at fin for the plates' common-mode current
xcvl vlow vss cap_cmim w=14u l=14u
.ends gonlock_bank

.subckt gonlock_bank_bit tankp tankn code voff vlow vss wplate=4.1u wswitch=8u fingers=1 wpull=2u wgate=9u wbias=0.5u
* plates, 26 fF a side for bit 0, square MIMs of twice and four times its area above
xcp tankp platep cap_cmim w={wplate} l={wplate}
xcn tankn platen cap_cmim w={wplate} l={wplate}

* floating switch, its on resistance sets the bank Q near 15 at vddl - vlow
* An odd finger count gives each plate one outer diffusion, so both see the same junction capacitance.
* One device a bit keeps the extracted core to a few MOS instances, each costly in transient.
xms platep gate platen vss sg13_lv_nmos w={wswitch} l=0.13u ng={fingers}

* plate pulls to vlow, wide enough to hold the tank's common mode
* An on plate swings about 0.14 V below its pull, so pulling to 0.2 V rather than
* vss keeps the gate, at vddl, inside the lv limit at fast_hot.
xmp platep gate vlow vss sg13_lv_nmos w={wpull} l=0.13u
xmn platen gate vlow vss sg13_lv_nmos w={wpull} l=0.13u

* plate bias when off
* The shortest rhigh, 2.1, 1.5 and 1.0 kohm for bits 0 to 2, so that each off plate
* reaches voff within the wake-up (0.15 ns on bit 2) while loading the tank by a few
* percent. An on plate passes 80 to 170 uA from voff into vlow through it, which the
* bias must sink.
xrp platep voff vss rhigh w={wbias} l=0.96u
xrn platen voff vss rhigh w={wbias} l=0.96u

* gate feed, a pure gate load on the code pin
* The shortest rhigh (3.4 kohm), so that the gate follows its code pin within a few
* nanoseconds despite its large hold capacitor.
xrg code gate vss rhigh w=0.5u l=0.96u

* gate hold to vss
* At fin it holds the gate at RF ground, because the tank's common-mode swing through the
* switch lifted a bare gate 0.4 V above vddl. At each wake-up vlow and the on plates rise
* 0.25 to 0.35 V from 0 V and couple into the gate through the switch and pulls, about
* 90 fF on bit 2. The MIM is five times that, with an area that grows with the switch
* width, so that an on gate rises less than 40 mV above vddl, inside the lv limit at fast_hot.
xcg gate vss cap_cmim w={wgate} l={wgate}
.ends gonlock_bank_bit
