* Three-level hierarchy for the netlist walk
* The top comes before the cells it uses.

.subckt top vcc gnd a b
* two middle cells, the first with its own nq
xmid1 vcc gnd a
+ tail1 mid n=6
xmid2 vcc gnd b tail2 mid  $ default n
xload tail1 tail2 gnd rppd w = 1u l=4u ; shared load
.ends top

.SUBCKT mid vcc gnd in out
+ n=3
xleaf vcc in out gnd leaf nq={n}
* collector resistor to the inner node
xrc vcc mid_c gnd rppd w=2u l=8u
xdrop mid_c 0 gnd rppd w=2u l=2u
.ENDS mid

.subckt leaf c b e gnd nq=2
xq1 c b n1 gnd npn13G2 Nx={nq}
*xq3 c b n1 gnd npn13G2 Nx=9
xq2 c n1 e gnd npn13G2
+ Nx={nq}
xr1 n1 e gnd rppd w=1u l=2u
.ends leaf
