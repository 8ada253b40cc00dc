* Test input: a subcircuit with a fourth port, IREF, that the three-pin LEF lacks
.subckt demo DATA VDD
+ ANT IREF
.ends demo
