* gaslice Liberty bench: {{TITLE}}
* Combinational arc: input {{PIN}} switches, every other input tied to a rail, load Cl on the
* output; one transient per (slew, load) point, all points in the .control loop below.
.lib cornerMOSlv.lib {{MOS}}
.lib cornerRES.lib {{RES}}
.include {{NETLIST}}
.temp {{TEMP}}
.option rshunt=1e12
Vdd vdd 0 {{VDD}}
Vss vss 0 0
* side inputs at 1 sit on their own source, so their pins' charge is not counted in i(vdd)
Vhi vhi 0 {{VDD}}
Vin in 0 PULSE({{V0}} {{V1}} 0.1n 10p 10p 1n 100n)
{{DUT}}
Cl out 0 1f
.control
{{POINTS}}
.endc
.end
