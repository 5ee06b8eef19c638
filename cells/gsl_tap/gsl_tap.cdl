* gsl_tap: well tap (N+ tie in NWell under VDD, P+ substrate tie under VSS). Plain drawn ties are
* shorts in LVS, so the cell has no devices. Hand-written.
.SUBCKT gsl_tap VDD VSS
.ENDS
