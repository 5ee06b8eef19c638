* point {{K}}: slew {{SLEW}} ns
alter @vin[pulse] = [ {{V0}} {{V1}} {{TD}} {{TR}} {{TR}} {{PW}} {{PER}} ]
tran {{TSTEP}} {{TSTOP}}
meas tran s_i0 FIND i(vcl) AT={{W1}}
let s_ith = {{DISABLE_FRAC}} * s_i0
meas tran s_x TRIG v(in) VAL={{VIN}} {{E2}}=1 TARG i(vcl) VAL=$&s_ith CROSS=1 TD={{W1}}
let s_ihi = {{FRAC_UPPER}} * s_i0
let s_ilo = {{FRAC_LOWER}} * s_i0
meas tran s_xt TRIG i(vcl) VAL=$&s_ihi CROSS=1 TD={{W1}} TARG i(vcl) VAL=$&s_ilo CROSS=1 TD={{W1}}
meas tran s_i2 FIND i(vcl) AT={{W2}}
echo "s_p{{K}}_i0 = $&s_i0"
echo "s_p{{K}}_x = $&s_x"
echo "s_p{{K}}_xt = $&s_xt"
echo "s_p{{K}}_i2 = $&s_i2"
destroy all
