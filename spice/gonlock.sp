* gonlock top level

.subckt gonlock vcc vss rfin outp outn en code2 code1 code0 vfine iref quad outip outin outqp outqn
xcoil tankp tankn vcc vss gonlock_coil

* tank runs inside the core, 1.9 pH a side
* Each branch i of the tank hangs on its own length of TopMetal2 bus, whose loop
* inductance per side is Li - Mi (straight bar, l, w, t in mm, result in nH):
*   L = 0.2 l (ln(2 l/(w + t)) + 0.5 + 0.2235 (w + t)/l)
*   M = 0.2 l (ln(2 l/d) - 1 + d/l), d the spacing of the two sides' centres
* and one series inductance in front of the whole tank moves f0 as much when it is
* sum(Li - Mi) Ci^2 / (sum Ci)^2. The drawn lengths to each branch's centre (pair 8.5 um,
* fixed MIM 18.1, bits 2, 1, 0 at 28.3, 39.0, 49.7, varactor 59.5), widths of 5.65 to
* 9.1 um, t = 3 um, d = 13 to 18.1 um and the branch capacitances at code 3 give 1.9 pH.
lrunp tankp corep 1.9p
lrunn tankn coren 1.9p
xcore corep coren rfin code2 code1 code0 vfine vtail vbase voff vvar vlow vss gonlock_core
xbias vcc vss en iref vtail vbase voff vvar vlow vbuf quad vquad gonlock_bias
xbuf vcc vss tankp tankn outp outn vbuf gonlock_buffer
xquad vcc vss tankp tankn outip outin outqp outqn vquad gonlock_quad
.ends gonlock
