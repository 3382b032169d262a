* a core line that names no device kind the split knows
.subckt tq_core vdd vss a b
Q1 a b vss npn13g2
.ends tq_core
