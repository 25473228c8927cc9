tuner decisions at neighbouring codes, +Vt then -Vt
.include $ROOT/spice/tuner.spice
.param code=15
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* Ramp the supplies from zero in 1 us
* Newton finds no operating point for the whole tuner, and a start from zero needs none.
vdda vdda 0 pwl(0 0 1u {vdd})
vdda_tuner vdda_tuner 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vddl})

* Apply the code at vdda levels, as the level shifters give it
vtrim4 trim4 0 {bit4*vdd}
vtrim3 trim3 0 {bit3*vdd}
vtrim2 trim2 0 {bit2*vdd}
vtrim1 trim1 0 {bit1*vdd}
vtrim0 trim0 0 {bit0*vdd}
vtrimb4 trimb4 0 {(1-bit4)*vdd}
vtrimb3 trimb3 0 {(1-bit3)*vdd}
vtrimb2 trimb2 0 {(1-bit2)*vdd}
vtrimb1 trimb1 0 {(1-bit1)*vdd}
vtrimb0 trimb0 0 {(1-bit0)*vdd}

xbias trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vbn vbnc vbpc itest 0 vdda vdda 0 bias
xvcm vcm vbn 0 vdda vdda 0 vcm_ref

* Drive the phases at vddl: reset to 3 us, a window of four ref_clk cycles with the sign
* turned after two, one cycle to join the comparator, two cycles of compare
benable enable 0 v = v(vddl)
breset reset 0 v = (time < 3u || time > 3.175u) ? v(vddl) : 0
vintegrate integrate 0 pwl(0 0 3.002u 0 3.003u {vddl} 3.102u {vddl} 3.103u 0)
vsign sign 0 pwl(0 0 3.052u 0 3.053u {vddl})
vcompare compare 0 pwl(0 0 3.125u 0 3.126u {vddl} 3.175u {vddl} 3.176u 0)

xtuner vcm vbn vbnc vbpc trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0
+ reset sign integrate compare out enable vdda_tuner vddl 0 tuner
cout out 0 10f

.options method=gear reltol=1e-4
.control
foreach code 15 16
  alterparam code = $code
  reset
  tran 0.1n 3.2u 0 0.5n

  * Read Ct before and after the window, the divider and what the comparator sees
  let ct = v(xtuner.ct_p) - v(xtuner.ct_n)
  let taps_t = v(xtuner.t_high) - v(xtuner.t_low)
  let taps_k = v(xtuner.k_high) - v(xtuner.k_low)
  let seen = v(xtuner.cmp_p) - v(xtuner.cmp_n)
  meas tran preset find ct at=3.0u
  meas tran held find ct at=3.11u
  meas tran vt find taps_t at=3.0u
  meas tran kvt find taps_k at=3.0u
  meas tran look find seen at=3.124u
  meas tran decision find v(out) at=3.175u
  meas tran supply avg i(vdda_tuner) from=2.9u to=3.0u

  * Report the ramp against k Vt, the decision and the tuner's own current
  let ramp_mv = 1000 * (held - preset)
  let margin_mv = 1000 * held
  let seen_mv = 1000 * look
  let vt_mv = 1000 * vt
  let k_ratio = kvt / vt
  let supply_ua = -1e6 * supply
  echo "ramp_mv_$code = $&ramp_mv"
  echo "margin_mv_$code = $&margin_mv"
  echo "seen_mv_$code = $&seen_mv"
  echo "vt_mv_$code = $&vt_mv"
  echo "k_$code = $&k_ratio"
  echo "out_v_$code = $&decision"
  echo "current_ua_$code = $&supply_ua"
end
.endc
.end
