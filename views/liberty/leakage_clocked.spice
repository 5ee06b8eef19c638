* gaslice Liberty bench: {{TITLE}}
* Leakage of a clocked cell: one instance per state, each with its own supplies. A state with the
* clock at its holding level (1) stores a value: the sweep of vt starts every instance transparent
* (clock 0) with the latch data at the stored value, raises the clock (vt 1 -> 2) and then moves
* the data to the state's value (vt 2.5 -> 3.5); the dc sweep starts each point from the last
* solution, so the latch keeps what it stored. Currents at the last point (vt = 4).
.lib cornerMOSlv.lib {{MOS}}
.lib cornerRES.lib {{RES}}
.include {{NETLIST}}
.temp {{TEMP}}
.option rshunt=1e15
Vhi hi 0 {{VDD}}
Vlo lo 0 0
Vt t 0 0
{{INSTANCES}}
.control
dc vt 0 4 0.05
{{PRINTS}}
.endc
.end
