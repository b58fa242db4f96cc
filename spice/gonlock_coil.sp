* gonlock coil

* Coupling k between the halves, 0 in the signed-off macro
* Each half is 97 pH/(1+k), so the coil stays 194 pH differential at Q 10 at 30 GHz
* for any k, while the common mode is 48.5 pH (1-k)/(1+k): 48.5 pH at k = 0, 65.6 pH
* at k = -0.15 (a single turn) and 16.2 pH at k = +0.5 (two turns). It was 200 pH
* until the quadrature stage's followers added about 9 fF a side to the tank.
.subckt gonlock_coil tankp tankn ctap vss k=0
* Halves
* l2 is written from the centre tap so that a positive k aids the differential current.
l1 tankp mp {97p/(1+k)}
r1 mp ctap r=1.828 tc1=3.9e-3
r2 ctap mn r=1.828 tc1=3.9e-3
l2 mn tankn {97p/(1+k)}

* Coupling
* kc stays in at k = 0, where it does nothing, because signoff's netlister moves .if
* and .endif to the top of a cell and would leave kc unconditional anyway.
kc l1 l2 {k}

* Capacitance to vss
c1 tankp vss 6f
c2 tankn vss 6f
.ends gonlock_coil
