* gaslice Liberty bench: {{TITLE}}
* Opening edge of a latch enable: the enable {{PIN}} starts at its transparent level (0) with the
* data at the old value, closes (rises), the data moves to the new value while it is closed, and
* the enable opens again (falls): the output follows the data from that edge. One transient per
* (slew, load) point; the enable ramps with the point's slew, the data with the first slew.
.lib cornerMOSlv.lib {{MOS}}
.lib cornerRES.lib {{RES}}
.include {{NETLIST}}
.temp {{TEMP}}
.option rshunt=1e12
Vdd vdd 0 {{VDD}}
Vss vss 0 0
* side inputs at 1 sit on their own source, so their pins' charge is not counted in i(vdd)
Vhi vhi 0 {{VDD}}
Vin in 0 PULSE(0 {{VDD}} 0.1n 10p 10p 1n 100n)
Vd dat 0 PULSE({{DOLD}} {{DNEW}} 0.5n 10p 10p 1 2)
{{DUT}}
Cl out 0 1f
.control
{{POINTS}}
.endc
.end
