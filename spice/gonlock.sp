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
xbias vcc vss en iref vtail vbase voff vvar vlow vbuf quad vquad vsinkq gonlock_bias
xbuf vcc vss bufferinp bufferinn outp outn vbuf gonlock_buffer
xquad vcc vss quadinp quadinn outip outin outqp outqn vquad vsinkq gonlock_quad

* runs between blocks
* The coil sits above the core (56.8 x 106.3 um), whose tank pins lie 12.95 um apart on
* its top edge. The buffer sits west of the coil's leads and the quadrature stage east of
* them. Each block takes both tank pins as one pair, so both sides run the far side's
* 30 um, and each output pair runs 30 um to its pins on the macro's edge.
* Tank runs are TopMetal2, 2 um wide and 2 um apart, at 0.053 fF/um to vss and 0.058 fF/um
* across (the kit's Magic extraction rules), and 7.1 pH a side by the formula above
* (l 30 um, w 2 um, t 3 um, d 4 um). Output runs are TopMetal1, 2 um wide and 2 um apart,
* at 0.067 fF/um to vss and 0.069 fF/um across.

* Tap the tank for the buffer
lbufferp tankp bufferinp 7.1p
lbuffern tankn bufferinn 7.1p
xrunbufferp bufferinp vss cparasitic c=1.6f
xrunbuffern bufferinn vss cparasitic c=1.6f
xrunbuffer bufferinp bufferinn cparasitic c=1.75f

* Tap the tank for the quadrature followers
lquadp tankp quadinp 7.1p
lquadn tankn quadinn 7.1p
xrunquadp quadinp vss cparasitic c=1.6f
xrunquadn quadinn vss cparasitic c=1.6f
xrunquad quadinp quadinn cparasitic c=1.75f

* Run the outputs to their pins
xrunoutp outp vss cparasitic c=2f
xrunoutn outn vss cparasitic c=2f
xrunout outp outn cparasitic c=2.1f
xrunoutip outip vss cparasitic c=2f
xrunoutin outin vss cparasitic c=2f
xrunouti outip outin cparasitic c=2.1f
xrunoutqp outqp vss cparasitic c=2f
xrunoutqn outqn vss cparasitic c=2f
xrunoutq outqp outqn cparasitic c=2.1f
.ends gonlock
