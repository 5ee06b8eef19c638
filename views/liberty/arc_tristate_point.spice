* point {{K}}: slew {{SLEW}} ns, load {{LOAD}} pF
alter @vin[pulse] = [ {{V0}} {{V1}} {{TD}} {{TR}} {{TR}} {{PW}} {{PER}} ]
alter cl {{CL}}
tran {{TSTEP}} {{TSTOP}}
meas tran s_d1 TRIG v(in) VAL={{VIN}} {{E1}}=1 TARG v(out) VAL={{VOUT}} {{O1}}=1
meas tran s_t1 TRIG v(out) VAL={{VA1}} {{O1}}=1 TARG v(out) VAL={{VB1}} {{O1}}=1
meas tran s_q1 INTEG i(vin) FROM={{W0}} TO={{W1}}
meas tran s_q2 INTEG i(vin) FROM={{W1}} TO={{W2}}
meas tran s_e1 INTEG i(vdd) FROM={{W0}} TO={{W1}}
meas tran s_v1 FIND v(out) AT={{W1}}
echo "s_p{{K}}_d1 = $&s_d1"
echo "s_p{{K}}_t1 = $&s_t1"
echo "s_p{{K}}_q1 = $&s_q1"
echo "s_p{{K}}_q2 = $&s_q2"
echo "s_p{{K}}_e1 = $&s_e1"
echo "s_p{{K}}_v1 = $&s_v1"
destroy all
