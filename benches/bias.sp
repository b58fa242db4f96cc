* gonlock bias settling

.include spice/gonlock.sp
.include spice/gonlock_buffer.sp
.include spice/gonlock_quad.sp
.include spice/gonlock_coil.sp
.include benches/drivers.sp
.include benches/load_latch.sp

* Supply both macros
vcc vcc 0 {vdd}
vfine vfine 0 0.6
rfin rfin 0 50

* Hold code 0 and quadrature mode
xcode2 code2 bench_level level=0
xcode1 code1 bench_level level=0
xcode0 code0 bench_level level=0
xquad quad bench_level level=1

* Wake one macro at 20 ps
xen en bench_edge ton=20p
xiref iref bench_iref_edge ton=20p
xdut vcc 0 rfin outp outn en code2 code1 code0 vfine iref quad outip outin outqp outqn gonlock
xload outp outn load_latch
xloadi outip outin load_latch
xloadq outqp outqn load_latch

* Hold the other enabled
xenh enh bench_level level=1
xirefh irefh bench_iref
xhold vcc 0 rfin houtp houtn enh code2 code1 code0 vfine irefh quad houtip houtin houtqp houtqn gonlock
xloadh houtp houtn load_latch
xloadhi houtip houtin load_latch
xloadhq houtqp houtqn load_latch

* Start both oscillators
* The macro is symmetric, so neither would leave its balanced state without a kick. The
* woken macro's kick comes at 1 ns, once its tail conducts, so that its start-up from
* noise is not charged to the bias.
ikick xdut.tankp xdut.tankn pulse(0 200u 1n 10p 10p 30p)
ikickh xhold.tankp xhold.tankn pulse(0 200u 20p 10p 10p 30p)

.option method=gear reltol=1e-4 klu
.control
save v(vcc) v(xdut.vbase) v(xdut.voff) v(xdut.vvar) v(xdut.vlow)
save v(xhold.vbase) v(xhold.voff) v(xhold.vvar) v(xhold.vlow)
save v(xdut.xcore.xbank_xb0_platep) v(xdut.xcore.xbank_xb0_platen)
save v(xdut.xcore.xbank_xb1_platep) v(xdut.xcore.xbank_xb1_platen)
save v(xdut.xcore.xbank_xb2_platep) v(xdut.xcore.xbank_xb2_platen)
save v(xhold.xcore.xbank_xb0_platep) v(xhold.xcore.xbank_xb0_platen)
save v(xhold.xcore.xbank_xb1_platep) v(xhold.xcore.xbank_xb1_platen)
save v(xhold.xcore.xbank_xb2_platep) v(xhold.xcore.xbank_xb2_platen)
save @q.xdut.xcore.xinj_xq3.qnpn13g2[ic] @q.xhold.xcore.xinj_xq3.qnpn13g2[ic]
save @q.xdut.xbuf.xsinkp.qnpn13g2v[ic] @q.xdut.xbuf.xsinkn.qnpn13g2v[ic]
save @q.xhold.xbuf.xsinkp.qnpn13g2v[ic] @q.xhold.xbuf.xsinkn.qnpn13g2v[ic]
save @q.xdut.xquad.xsinkp.qnpn13g2[ic] @q.xdut.xquad.xsinkpb.qnpn13g2[ic]
save @q.xdut.xquad.xsinkn.qnpn13g2[ic] @q.xdut.xquad.xsinknb.qnpn13g2[ic]
save @q.xhold.xquad.xsinkp.qnpn13g2[ic] @q.xhold.xquad.xsinkpb.qnpn13g2[ic]
save @q.xhold.xquad.xsinkn.qnpn13g2[ic] @q.xhold.xquad.xsinknb.qnpn13g2[ic]
save @q.xdut.xquad.xpretaili.qnpn13g2[ic] @q.xdut.xquad.xpretailq.qnpn13g2[ic]
save @q.xhold.xquad.xpretaili.qnpn13g2[ic] @q.xhold.xquad.xpretailq.qnpn13g2[ic]
save @q.xdut.xquad.xtaili.qnpn13g2[ic] @q.xdut.xquad.xtailq.qnpn13g2[ic]
save @q.xhold.xquad.xtaili.qnpn13g2[ic] @q.xhold.xquad.xtailq.qnpn13g2[ic]
tran 1p 4n 0 1p
linearize

* Name what the bias sets, woken (w) and held (h)
let w_tail = @q.xdut.xcore.xinj_xq3.qnpn13g2[ic]
let h_tail = @q.xhold.xcore.xinj_xq3.qnpn13g2[ic]
let w_buffer_p = @q.xdut.xbuf.xsinkp.qnpn13g2v[ic]
let h_buffer_p = @q.xhold.xbuf.xsinkp.qnpn13g2v[ic]
let w_buffer_n = @q.xdut.xbuf.xsinkn.qnpn13g2v[ic]
let h_buffer_n = @q.xhold.xbuf.xsinkn.qnpn13g2v[ic]
let w_quad_sink = @q.xdut.xquad.xsinkp.qnpn13g2[ic] + @q.xdut.xquad.xsinkpb.qnpn13g2[ic] + @q.xdut.xquad.xsinkn.qnpn13g2[ic] + @q.xdut.xquad.xsinknb.qnpn13g2[ic]
let h_quad_sink = @q.xhold.xquad.xsinkp.qnpn13g2[ic] + @q.xhold.xquad.xsinkpb.qnpn13g2[ic] + @q.xhold.xquad.xsinkn.qnpn13g2[ic] + @q.xhold.xquad.xsinknb.qnpn13g2[ic]
let w_quad_amplifier = @q.xdut.xquad.xpretaili.qnpn13g2[ic] + @q.xdut.xquad.xpretailq.qnpn13g2[ic]
let h_quad_amplifier = @q.xhold.xquad.xpretaili.qnpn13g2[ic] + @q.xhold.xquad.xpretailq.qnpn13g2[ic]
let w_quad_limiter = @q.xdut.xquad.xtaili.qnpn13g2[ic] + @q.xdut.xquad.xtailq.qnpn13g2[ic]
let h_quad_limiter = @q.xhold.xquad.xtaili.qnpn13g2[ic] + @q.xhold.xquad.xtailq.qnpn13g2[ic]
let w_vbase = v(vcc) - v(xdut.vbase)
let h_vbase = v(vcc) - v(xhold.vbase)
let w_voff = v(xdut.voff)
let h_voff = v(xhold.voff)
let w_vvar = v(xdut.vvar)
let h_vvar = v(xhold.vvar)
let w_vlow = v(xdut.vlow)
let h_vlow = v(xhold.vlow)
let w_plate0p = v(xdut.xcore.xbank_xb0_platep)
let h_plate0p = v(xhold.xcore.xbank_xb0_platep)
let w_plate0n = v(xdut.xcore.xbank_xb0_platen)
let h_plate0n = v(xhold.xcore.xbank_xb0_platen)
let w_plate1p = v(xdut.xcore.xbank_xb1_platep)
let h_plate1p = v(xhold.xcore.xbank_xb1_platep)
let w_plate1n = v(xdut.xcore.xbank_xb1_platen)
let h_plate1n = v(xhold.xcore.xbank_xb1_platen)
let w_plate2p = v(xdut.xcore.xbank_xb2_platep)
let h_plate2p = v(xhold.xcore.xbank_xb2_platep)
let w_plate2n = v(xdut.xcore.xbank_xb2_platen)
let h_plate2n = v(xhold.xcore.xbank_xb2_platen)

* Take 50 ps means from the running integral
let step = time[1] - time[0]
let points = length(time)
let span = floor(50p / step + 0.5)
let ends = time[span, points - 1]
let first = floor(1.5n / step + 0.5) - span

* Judge each quantity against the held macro's band
* The 50 ps means keep part of the oscillation, which lands differently in the two
* runs, so the band spans the held macro's means from 1.5 ns on, widened by 5 % of
* their average on each side. The quadrature amplifier and limiter tails come last
* and are printed only, because the row names the tail, the buffer and quadrature
* sinks, the rails and the plates.
let settle = 0
let count = 0
foreach name tail buffer_p buffer_n quad_sink vbase voff vvar vlow plate0p plate0n plate1p plate1n plate2p plate2n quad_amplifier quad_limiter
  let sum_w = integ(w_$name)
  let sum_h = integ(h_$name)
  let mean_w = (sum_w[span, points - 1] - sum_w[0, points - 1 - span]) / 50p
  let mean_h = (sum_h[span, points - 1] - sum_h[0, points - 1 - span]) / 50p
  let held = mean_h[first, points - 1 - span]
  let margin = 0.05 * abs(mean(held))
  let high = vecmax(held) + margin
  let low = vecmin(held) - margin
  let outside = (mean_w gt high) + (mean_w lt low)
  let last = vecmax(ends * outside) - 20p
  let own = 1e9 * (last gt 0) * last
  let value = mean(held)
  echo {$name}_held = $&value
  echo {$name}_settle_ns = $&own
  let count = count + 1
  let judged = (own gt settle) * (count lt 15)
  if judged
    let settle = own
  end
end
echo "settle_ns = $&settle"
.endc
.end
