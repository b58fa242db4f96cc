* gonlock fine-tune varactor

.subckt gonlock_varactor tankp tankn vfine voff vss
* coupling, large against the varactor
xccp tankp gp cap_cmim w=4u l=4u
xccn tankn gn cap_cmim w=4u l=4u

* pmos in its own well, well and channel on vfine
xmvp vfine gp vfine vfine sg13_lv_pmos w=1u l=0.5u
xmvn vfine gn vfine vfine sg13_lv_pmos w=1u l=0.5u

* gate bias at voff keeps the oxide below 1 V for any vfine
xrgp gp voff vss rhigh w=0.5u l=40u
xrgn gn voff vss rhigh w=0.5u l=40u
.ends gonlock_varactor
