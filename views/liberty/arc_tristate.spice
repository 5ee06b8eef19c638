* gaslice Liberty bench: {{TITLE}}
* Enable / disable arc of a tri-state output: the enable input {{PIN}} starts inactive, enables
* the output (edge 1) and disables it again (edge 2); every other input tied to a rail.
* Instance 1 (out, load Cl, output preset by .ic to the rail opposite to the one it is enabled to):
* enable delay and transition, energy, input charge.
* Instance 2 (outc, output clamped to VDD/2 by Vcl, own supply and input source): disable delay
* (enable input threshold to the clamp current at disable_frac of its enabled value) and disable
* transition (the clamp current falling between the upper and lower slew thresholds of its value).
.lib cornerMOSlv.lib {{MOS}}
.lib cornerRES.lib {{RES}}
.include {{NETLIST}}
.temp {{TEMP}}
.option rshunt=1e12
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Vdd2 vdd2 0 {{VDD}}
Vin in 0 PULSE({{V0}} {{V1}} 0.1n 10p 10p 1n 100n)
Vin2 in2 0 PULSE({{V0}} {{V1}} 0.1n 10p 10p 1n 100n)
{{DUT}}
{{DUT2}}
Cl out 0 1f
Vcl outc 0 {{VMID}}
.ic v(out)={{VPRESET}}
.control
{{POINTS}}
.endc
.end
