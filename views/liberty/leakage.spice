* gaslice Liberty bench: {{TITLE}}
* Leakage: one instance per input state, each with its own supplies; inputs on the shared rails
* hi / lo; in a tri-stated state the output is held at VSS or at VDD by an ideal source.
.lib cornerMOSlv.lib {{MOS}}
.lib cornerRES.lib {{RES}}
.include {{NETLIST}}
.temp {{TEMP}}
* leakage is read in pA: the shunt from every node to ground (the extracted netlist's floating
* islands need one) is 1e15 ohm, about 1 fA per node at VDD
.option rshunt=1e15
Vhi hi 0 {{VDD}}
Vlo lo 0 0
{{INSTANCES}}
.control
op
{{PRINTS}}
.endc
.end
