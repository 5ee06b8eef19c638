  * hold run: the old value is held when the output never moves more than hold_glitch of VDD from
  * its old rail, from the start to the end of the run
  let c_tc = {{TA}} + (abs(c_dl) - c_dl) / 2
  let c_tcs = c_tc - {{TRCH}}
  let c_tend = c_tc + (abs(c_dl) + c_dl) / 2 + {{TB}}
  let c_tstop = c_tend + 5e-11
  let c_td = c_tc + c_dl - {{TRDH}}
  alter @vck[pulse] = [ 0 {{VDD}} $&c_tcs {{TRC}} {{TRC}} 1 2 ]
  alter @vd[pulse] = [ {{DOLD}} {{DNEW}} $&c_td {{TRD}} {{TRD}} 1 2 ]
  let c_te = c_td + {{TQW}}
  tran {{TSTEP}} $&c_tstop
  meas tran s_vx {{MAXMIN}} v(out) FROM={{TQ0}} TO=$&c_tend
  meas tran s_qd INTEG i(vd) FROM=$&c_td TO=$&c_te
  let c_qd = s_qd
  let c_dm = 0
  let c_pass = 0
  if s_vx {{CMP}} {{VLIM}}
    let c_pass = 1
  end
  destroy all
  setplot const
