* gonlock top level

.subckt gonlock vcc vss rfin outp outn en code2 code1 code0 vfine iref
xcoil tankp tankn vcc vss gonlock_coil
xcore tankp tankn rfin code2 code1 code0 vfine vtail vbase voff vvar vlow vss gonlock_core
xbias vcc vss en iref vtail vbase voff vvar vlow vbuf gonlock_bias
xbuf vcc vss tankp tankn outp outn vbuf gonlock_buffer
.ends gonlock
