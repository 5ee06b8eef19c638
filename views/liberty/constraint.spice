* gaslice Liberty bench: {{TITLE}}
* Setup / hold of the latch data pin {{PIN}} against the closing (rising) edge of the clock {{CLK}}:
* the clock starts at its transparent level (0), the data at the old value; the data moves to the
* new value at c_dl (50 % to 50 %) from the clock's 50 % crossing, and the clock rises and stays high;
* each run starts 0.1 ns before the first of the two ramps and ends settle_ns after the last.
* Per point the edge c_dl is searched by bisection in the .control loop (pass criterion below, in
* the run block); the side inputs make the output show the old value before the edge.
.lib cornerMOSlv.lib {{MOS}}
.lib cornerRES.lib {{RES}}
.include {{NETLIST}}
.temp {{TEMP}}
.option rshunt=1e12
Vdd vdd 0 {{VDD}}
Vss vss 0 0
* side inputs at 1 sit on their own source, so their pins' charge is not counted in i(vdd)
Vhi vhi 0 {{VDD}}
Vck ck 0 PULSE(0 {{VDD}} 1n 10p 10p 1 2)
Vd in 0 PULSE({{DOLD}} {{DNEW}} 0.5n 10p 10p 1 2)
{{DUT}}
Cl out 0 {{CL}}
.control
let c_lo = 0
let c_hi = 0
let c_dl = 0
let c_td = 0
let c_pass = 0
let c_dref = 0
let c_dm = 0
let c_q = 0
let c_pass_lo = 0
let c_pass_hi = 0
let c_qd = 0
let c_te = 0
let c_tc = 0
let c_tcs = 0
let c_tend = 0
let c_tstop = 0
let c_pass_ref = 0
let c_prev = 0
let c_warm = 0
{{POINTS}}
.endc
.end
