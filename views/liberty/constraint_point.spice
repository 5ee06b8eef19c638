* point {{K}}: clock slew {{CSLEW}} ns, data slew {{DSLEW}} ns; c_dl searched in [{{LO}}, {{HI}}] s to {{RES}} s
* the reference run at the early end (setup: the delay the pushout is measured against; the data's charge)
let c_dref = 0
let c_dl = {{LO}}
{{RUN}}
let c_dref = c_dm
let c_q = c_qd
let c_pass_ref = c_pass
let c_lo = {{LO}}
let c_hi = {{HI}}
let c_pass_lo = c_pass
* warm start: a bracket of +-{{WARM}} s around the previous point's edge, checked at both ends
if c_warm > 0
  let c_lo = c_prev - {{WARM}}
  let c_hi = c_prev + {{WARM}}
  let c_dl = c_lo
{{RUN}}
  let c_pass_lo = c_pass
end
let c_dl = c_hi
{{RUN}}
let c_pass_hi = c_pass
* a bracket that does not hold the edge falls back to the whole range
if c_pass_lo eq c_pass_hi
  let c_lo = {{LO}}
  let c_hi = {{HI}}
  let c_pass_lo = c_pass_ref
  let c_dl = c_hi
{{RUN}}
  let c_pass_hi = c_pass
end
while c_hi - c_lo > {{RES}}
  let c_dl = (c_lo + c_hi) / 2
{{RUN}}
  if c_pass eq c_pass_lo
    let c_lo = c_dl
  else
    let c_hi = c_dl
  end
end
let c_prev = {{RESULT}}
let c_warm = 1
echo "s_p{{K}}_a = $&c_pass_lo"
echo "s_p{{K}}_b = $&c_pass_hi"
echo "s_p{{K}}_c = $&{{RESULT}}"
echo "s_p{{K}}_q = $&c_q"
echo "s_p{{K}}_r = $&c_dref"
