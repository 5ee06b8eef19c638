* point {{K}}: slew {{SLEW}} ns, load {{LOAD}} pF
alter @vin[pulse] = [ {{V0}} {{V1}} {{TD}} {{TR}} {{TR}} {{PW}} {{PER}} ]
alter @vin2[pulse] = [ {{V0}} {{V1}} {{TD}} {{TR}} {{TR}} {{PW}} {{PER}} ]
alter cl {{CL}}
tran {{TSTEP}} {{TSTOP}}
meas tran s_d1 TRIG v(in) VAL={{VIN}} {{E1}}=1 TARG v(out) VAL={{VOUT}} {{O1}}=1
meas tran s_t1 TRIG v(out) VAL={{VA1}} {{O1}}=1 TARG v(out) VAL={{VB1}} {{O1}}=1
meas tran s_q1 INTEG i(vin) FROM={{W0}} TO={{W1}}
meas tran s_q2 INTEG i(vin) FROM={{W1}} TO={{W2}}
meas tran s_e1 INTEG i(vdd) FROM={{W0}} TO={{W1}}
meas tran s_v1 FIND v(out) AT={{W1}}
meas tran s_i0 FIND i(vcl) AT={{W1}}
let s_ith = {{DISABLE_FRAC}} * s_i0
meas tran s_x TRIG v(in2) VAL={{VIN}} {{E2}}=1 TARG i(vcl) VAL=$&s_ith CROSS=1 TD={{W1}}
let s_ihi = {{FRAC_UPPER}} * s_i0
let s_ilo = {{FRAC_LOWER}} * s_i0
meas tran s_xt TRIG i(vcl) VAL=$&s_ihi CROSS=1 TD={{W1}} TARG i(vcl) VAL=$&s_ilo CROSS=1 TD={{W1}}
meas tran s_i2 FIND i(vcl) AT={{W2}}
echo "s_p{{K}}_d1 = $&s_d1"
echo "s_p{{K}}_t1 = $&s_t1"
echo "s_p{{K}}_q1 = $&s_q1"
echo "s_p{{K}}_q2 = $&s_q2"
echo "s_p{{K}}_e1 = $&s_e1"
echo "s_p{{K}}_v1 = $&s_v1"
echo "s_p{{K}}_i0 = $&s_i0"
echo "s_p{{K}}_x = $&s_x"
echo "s_p{{K}}_xt = $&s_xt"
echo "s_p{{K}}_i2 = $&s_i2"
destroy all
