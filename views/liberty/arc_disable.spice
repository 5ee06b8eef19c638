* gaslice Liberty bench: {{TITLE}}
* Disable arc of a tri-state output: the enable input {{PIN}} starts inactive, enables the output
* (edge 1) and disables it again (edge 2); every other input tied to a rail. The output is clamped
* to VDD/2 by Vcl: disable delay (enable input threshold to the clamp current at disable_frac of its
* enabled value) and disable transition (the clamp current falling between the upper and lower slew
* thresholds of its value). Independent of the load, so one point per input slew.
.lib cornerMOSlv.lib {{MOS}}
.lib cornerRES.lib {{RES}}
.include {{NETLIST}}
.temp {{TEMP}}
.option rshunt=1e12
Vdd vdd 0 {{VDD}}
Vss vss 0 0
* side inputs at 1 sit on their own source
Vhi vhi 0 {{VDD}}
Vin in 0 PULSE({{V0}} {{V1}} 0.1n 10p 10p 1n 100n)
{{DUT}}
Vcl outc 0 {{VMID}}
.control
{{POINTS}}
.endc
.end
