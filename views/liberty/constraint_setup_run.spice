  * setup run: the data change at c_dl is captured when, with the clock high, the output settles to
  * the new value (within settle_check of its rail) and crosses 50 % no later than (1 + setup_pushout)
  * times its delay at the search's early end, measured from {{T0WHAT}}
  let c_tc = {{TA}} + (abs(c_dl) - c_dl) / 2
  let c_tcs = c_tc - {{TRCH}}
  let c_tend = c_tc + (abs(c_dl) + c_dl) / 2 + {{TB}}
  let c_tstop = c_tend + 5e-11
  let c_td = c_tc + c_dl - {{TRDH}}
  alter @vck[pulse] = [ 0 {{VDD}} $&c_tcs {{TRC}} {{TRC}} 1 2 ]
  alter @vd[pulse] = [ {{DOLD}} {{DNEW}} $&c_td {{TRD}} {{TRD}} 1 2 ]
  let c_te = c_td + {{TQW}}
  tran {{TSTEP}} $&c_tstop
  meas tran s_ve FIND v(out) AT=$&c_tend
  meas tran s_qd INTEG i(vd) FROM=$&c_td TO=$&c_te
  let c_qd = s_qd
  let c_pass = 0
  let c_dm = 0
  if abs(s_ve - {{VNEW}}) < {{VTOL}}
    meas tran s_tx WHEN v(out)={{VMID}} CROSS=LAST
    let c_dm = s_tx - ({{T0}})
    let c_pass = 1
    if c_dref > 0
      if c_dm > {{PUSH}} * c_dref
        let c_pass = 0
      end
    end
  end
  destroy all
  setplot const
