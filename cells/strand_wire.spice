* Strand wire load
* A pi section of one connection between blocks: half the wire's
* capacitance at each end, its inductance and resistance between them.
.subckt strand_wire a b gnd c=10f l=10p r=0.1
ca a gnd {c/2}
lwire a mid {l}
rwire mid b {r}
cb b gnd {c/2}
.ends strand_wire
