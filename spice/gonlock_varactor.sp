* gonlock fine-tune varactor

.subckt gonlock_varactor tankp tankn vfine vvar vss
* coupling, comparable to the varactor
* A small coupling capacitor keeps the gates' share of the tank swing near half.
xccp tankp gp cap_cmim w=2u l=2u
xccn tankn gn cap_cmim w=2u l=2u

* pmos in its own well, well and channel on vfine
xmvp vfine gp vfine vfine sg13_lv_pmos w=1u l=0.5u
xmvn vfine gn vfine vfine sg13_lv_pmos w=1u l=0.5u

* gate bias at 0.6 V from the bias block
* Mid-range of vfine holds the oxide within 0.6 V plus the swing, and vfine stays a
* pure well load. Disabled, vvar falls to 0 V while the tank is silent.
xrgp gp vvar vss rhigh w=0.5u l=8u
xrgn gn vvar vss rhigh w=0.5u l=8u
.ends gonlock_varactor
