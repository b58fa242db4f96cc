* gonlock coil

.subckt gonlock_coil tankp tankn ctap vss
* 100 pH a half, Q 10 at 30 GHz
l1 tankp mp 100p
r1 mp ctap r=1.885 tc1=3.9e-3
l2 tankn mn 100p
r2 mn ctap r=1.885 tc1=3.9e-3
c1 tankp vss 6f
c2 tankn vss 6f
.ends gonlock_coil
