* trim code from VOUT alone against the frozen-read search, ideal column at tt

.include ../../../model/bolometer.sp

.param mismatch=0 trim=1 frozen=0 ramp_on=1

* pixel and reference from phi2 (cycle 11)
Vbias vdet 0 pwl(0 0 0.55u 0 0.551u 1.25)
Vpix vdet pix 0
Xpix pix 0 trevet_bolometer R0=100k FREEZE={frozen}
Vref vdet ref 0
Xref ref 0 trevet_bolometer_ref R0=100k

* ideal subtraction and integrator, reset until cycle 30
* The ramp is 9.4 nA/us at trim 1, the pixel's own slope at tt.
Bdiff 0 out I = time > 1.5u ? (1 + {mismatch})*i(vpix) - i(vref) - {ramp_on}*{trim}*9.4e-3*(time - 0.55u) : 0
Cint out 0 5p
Rhold out 0 1T

.control
set noaskquit
option noinit

foreach mismatch -0.008 0 0.008
  alterparam mismatch = $mismatch

  * frozen read, cancellation off
  alterparam frozen = 1
  alterparam ramp_on = 0
  reset
  tran 20n 9.6u
  meas tran frozen_190 find v(out) at=9.5u
  set frozen_190 = "$&frozen_190"

  * heated read, cancellation off
  alterparam frozen = 0
  reset
  tran 20n 9.6u
  meas tran heated_190 find v(out) at=9.5u
  let uncancelled_mv = 1e3*(heated_190 - $frozen_190)
  set uncancelled = "$&uncancelled_mv"

  * every trim code, cancellation on
  alterparam ramp_on = 1
  set best_residual = 1e9
  set best_vout = 1e9
  set best_second = 1e9
  set code = 0
  while $code < 32
    let trim_now = 0.7 + $code*0.75/31
    set trim_now = "$&trim_now"
    alterparam trim = $trim_now
    reset
    tran 20n 9.6u
    meas tran out_30 find v(out) at=1.5u
    meas tran out_110 find v(out) at=5.5u
    meas tran out_190 find v(out) at=9.5u
    let residual_mv = 1e3*(out_190 - $frozen_190)
    let vout_mv = 1e3*out_190
    let second_mv = 1e3*(out_190 - 2*out_110 + out_30)
    echo code $code trim $trim_now vout_mv $&vout_mv second_mv $&second_mv residual_mv $&residual_mv
    if abs(residual_mv) < $best_residual
      let keep = abs(residual_mv)
      set best_residual = "$&keep"
      set code_residual = $code
    end
    if abs(vout_mv) < $best_vout
      let keep = abs(vout_mv)
      set best_vout = "$&keep"
      set code_vout = $code
      set residual_vout = "$&residual_mv"
    end
    if abs(second_mv) < $best_second
      let keep = abs(second_mv)
      set best_second = "$&keep"
      set code_second = $code
      set residual_second = "$&residual_mv"
    end
    let next = $code + 1
    set code = "$&next"
  end

  echo mismatch $mismatch uncancelled_mv $uncancelled
  echo frozen-read search: code $code_residual residual_mv $best_residual
  echo VOUT null: code $code_vout vout_mv $best_vout residual_mv $residual_vout
  echo second-difference null: code $code_second second_mv $best_second residual_mv $residual_second
end
.endc

.end
