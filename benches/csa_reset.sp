* topcsa csa_reset: CSA input and undershoot during the reset after 100 fC, at cdet 0, 5 and 10 pF

.include spice/leaves.spice
.include spice/channel.spice
.include benches/fixture.spice

* The whole channel is the CSA's load, so Cpz drives the PZ stage's own virtual ground.
.param qdet=100 tdet=10u

xdut vdd vss in out ibias vtp tp_en gtrim2 gtrim1 gtrim0 ptrim2 ptrim1 ptrim0 topcsa

.control
save v(in) v(out) v(xdut.vo) v(xdut.xcsa.s)
set names = ( cdet0 cdet5 cdet10 )
foreach index 1 2 3
  set case = $names[$index]
  if $index = 1
    alterparam cdet = 0
  end
  if $index = 2
    alterparam cdet = 5p
  end
  if $index = 3
    alterparam cdet = 10p
  end
  reset
  tran 10n 70u

  * INPUT
  * The first 0.5 us hold the step that the loop takes to answer. The reset follows.
  meas tran in_rest avg v(in) from=8u to=10u
  meas tran in_high max v(in) from=10.5u to=70u
  meas tran in_low min v(in) from=10.5u to=70u
  meas tran in_step min v(in) from=10u to=10.5u
  let in_reset_uv_{$case} = abs(in_high - in_rest) * 1e6
  if abs(in_low - in_rest) > abs(in_high - in_rest)
    let in_reset_uv_{$case} = abs(in_low - in_rest) * 1e6
  end
  let in_step_mv_{$case} = (in_rest - in_step) * 1e3

  * FOLLOWER GAIN
  meas tran vo_rest avg v(xdut.vo) from=8u to=10u
  meas tran s_rest avg v(xdut.xcsa.s) from=8u to=10u
  meas tran vo_at find v(xdut.vo) at=11u
  meas tran s_at find v(xdut.xcsa.s) at=11u
  let follower_gain_{$case} = (s_at - s_rest) / (vo_at - vo_rest)

  * OUTPUT
  * The CU-3 pulse is back at its baseline 3 us after the charge, so the tail is searched from there below the
  * baseline for the undershoot, and from 6 us above it for an undercompensated PZ network.
  meas tran out_rest avg v(out) from=8u to=10u
  meas tran out_top max v(out) from=10u to=13u
  meas tran out_tail min v(out) from=13u to=70u
  meas tran out_hump max v(out) from=16u to=70u
  let peak_mv_{$case} = (out_top - out_rest) * 1e3
  let depth = out_rest - out_tail
  let undershoot_pct_{$case} = 0
  if depth > 0
    let undershoot_pct_{$case} = 100 * depth / (out_top - out_rest)
  end
  let tail_pct_{$case} = 100 * (out_hump - out_rest) / (out_top - out_rest)
  print in_reset_uv_{$case} in_step_mv_{$case} follower_gain_{$case} peak_mv_{$case} undershoot_pct_{$case} tail_pct_{$case}
end
.endc
.end
