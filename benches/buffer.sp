* gonlock buffer gain into the latch

.include spice/gonlock_bias.sp
.include benches/drivers.sp
.include benches/load_latch.sp

* Supply
vcc vcc 0 {vdd}

* One buffer for each drive frequency, each with its own bias
.subckt buffer_path vcc sourcep sourcen outp outn
xen en bench_level level=1
xquad quad bench_level level=0
xiref iref bench_iref
xbias vcc 0 en iref vtail vbase voff vvar vlow vbuf quad vquad vsinkq gonlock_bias

* Run from the tank, as in gonlock.sp
lrunp sourcep inp 7.1p
lrunn sourcen inn 7.1p
xrunp inp 0 cparasitic c=1.6f
xrunn inn 0 cparasitic c=1.6f
xrun inp inn cparasitic c=1.75f

xbuffer vcc 0 inp inn outp outn vbuf gonlock_buffer

* Run to the latch, as in gonlock.sp
xrunoutp outp 0 cparasitic c=2f
xrunoutn outn 0 cparasitic c=2f
xrunout outp outn cparasitic c=2.1f
xload outp outn load_latch
.ends buffer_path

* Drive 0.5 V differential peak at the tank's level
* The coil's resistance holds the tank's mean about 6 mV under vcc.
.param vtank={vdd-0.006}
vlowp lowp 0 sin({vtank} 0.25 28.5e9)
vlown lown 0 sin({vtank} -0.25 28.5e9)
vmidp midp 0 sin({vtank} 0.25 30.75e9)
vmidn midn 0 sin({vtank} -0.25 30.75e9)
vhighp highp 0 sin({vtank} 0.25 33e9)
vhighn highn 0 sin({vtank} -0.25 33e9)
xlow vcc lowp lown lowoutp lowoutn buffer_path
xmid vcc midp midn midoutp midoutn buffer_path
xhigh vcc highp highn highoutp highoutn buffer_path

.option method=trap reltol=1e-4
.control
save v(lowp) v(lown) v(lowoutp) v(lowoutn) v(midp) v(midn) v(midoutp) v(midoutn) v(highp) v(highn) v(highoutp) v(highoutn)
tran 0.2p 0.32n 0.1n 0.2p

* Take each fundamental over six periods from 0.1 ns
let f = 28.5e9
let window = time le 0.1e-9 + 6 / f
let drive = v(lowp) - v(lown)
let out = v(lowoutp) - v(lowoutn)
let drive_cos = integ(window * drive * cos(2 * pi * f * time))
let drive_sin = integ(window * drive * sin(2 * pi * f * time))
let out_cos = integ(window * out * cos(2 * pi * f * time))
let out_sin = integ(window * out * sin(2 * pi * f * time))
let last = length(time) - 1
let gain_low_db = 10 * log10((out_cos[last]^2 + out_sin[last]^2) / (drive_cos[last]^2 + drive_sin[last]^2))
print gain_low_db

* Repeat at 30.75 GHz
let f = 30.75e9
let window = time le 0.1e-9 + 6 / f
let drive = v(midp) - v(midn)
let out = v(midoutp) - v(midoutn)
let drive_cos = integ(window * drive * cos(2 * pi * f * time))
let drive_sin = integ(window * drive * sin(2 * pi * f * time))
let out_cos = integ(window * out * cos(2 * pi * f * time))
let out_sin = integ(window * out * sin(2 * pi * f * time))
let last = length(time) - 1
let gain_mid_db = 10 * log10((out_cos[last]^2 + out_sin[last]^2) / (drive_cos[last]^2 + drive_sin[last]^2))
print gain_mid_db

* Repeat at 33 GHz
let f = 33e9
let window = time le 0.1e-9 + 6 / f
let drive = v(highp) - v(highn)
let out = v(highoutp) - v(highoutn)
let drive_cos = integ(window * drive * cos(2 * pi * f * time))
let drive_sin = integ(window * drive * sin(2 * pi * f * time))
let out_cos = integ(window * out * cos(2 * pi * f * time))
let out_sin = integ(window * out * sin(2 * pi * f * time))
let last = length(time) - 1
let gain_high_db = 10 * log10((out_cos[last]^2 + out_sin[last]^2) / (drive_cos[last]^2 + drive_sin[last]^2))
print gain_high_db

* Report the lowest
let gain_db = gain_low_db
if gain_mid_db < gain_db
  let gain_db = gain_mid_db
end
if gain_high_db < gain_db
  let gain_db = gain_high_db
end
print gain_db
.endc
.end
