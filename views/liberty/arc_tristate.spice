* gaslice Liberty bench: {{TITLE}}
* Enable arc of a tri-state output: the enable input {{PIN}} starts inactive, enables the output
* (edge 1) and disables it again (edge 2); every other input tied to a rail. The output is loaded by
* Cl and preset by .ic to the rail opposite to the one it is enabled to: enable delay and transition,
* energy, input charge. The disable arc has its own bench (arc_disable.spice).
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
.ic v(out)={{VPRESET}}
.control
{{POINTS}}
.endc
.end
