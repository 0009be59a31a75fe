* pixel current, responsivity and self-heating with R0 at the corner temperatures

.include ../../../model/bolometer.sp

* 1.25 V across the pixel from the phi2 edge (cycle 11)
Vbias bias 0 pwl(0 0 0.55u 0 0.551u 1.25)

* dark, 10 nW of IR, frozen
.subckt pixel_set bias r0=100k
Vdark bias dark 0
Vir bias ir 0
Vfrozen bias frozen 0
Xdark dark 0 trevet_bolometer R0={r0}
Xir ir 0 trevet_bolometer R0={r0} PIR=10n
Xfrozen frozen 0 trevet_bolometer R0={r0} FREEZE=1
.ends

* 27 C, -40 C and 85 C on R0*exp(TCR*(T - 27)), -40 C on the linear law
Xnominal bias pixel_set r0=100k
Xcold bias pixel_set r0=381.9k
Xhot bias pixel_set r0=31.35k
Xcold_linear bias pixel_set r0=234k

.control
set noaskquit
tran 10n 9.6u

* read window from reset end (cycle 30) to the sample (cycle 190)
foreach corner nominal cold hot cold_linear
  let dark = v.x{$corner}.vdark#branch
  let ir = v.x{$corner}.vir#branch
  let frozen = v.x{$corner}.vfrozen#branch
  let signal = ir - dark
  let heating = dark - frozen
  meas tran current_ua find frozen at=1.5u
  meas tran signal_q integ signal from=1.5u to=9.5u
  meas tran heating_q integ heating from=1.5u to=9.5u
  meas tran dark_start find dark at=1.5u
  meas tran dark_end find dark at=9.5u
  let current_ua = 1e6*current_ua
  let slope_na_per_us = 1e9*(dark_end - dark_start)/8
  let responsivity_mv_per_nw = 1e3*signal_q/5p/10
  let selfheat_mv = 1e3*heating_q/5p
  let loop_gain = 0.02*1.25*current_ua*1e-6/2.39e-7
  echo corner $corner
  print current_ua slope_na_per_us responsivity_mv_per_nw selfheat_mv loop_gain
end
.endc

.end
