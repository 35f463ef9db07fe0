* Extracted-style strand_core for the netlist walk, written by hand
* Flat, as Magic and Netgen leave it: devices renumbered, matched nets named
* after their path (xtap0_bfp), private nets named after their place, and
* parasitic capacitors between them. One quad device stands for each half.
.subckt strand_core gp0 gn0 gp1 gn1 gp2 gn2 dp0 dn0 dp1 dn1 dp2 dn2 vsh vsl qa1 qb1 tail0a tail0b tail1a tail1b tail2a tail2b vcx vef gnd
X0 gp0 xtap0_bfp gnd rppd l=0.5u w=5u b=0
X1 xtap0_bfn gn0 gnd rppd l=0.5u w=5u b=0
Xtap0_xqfp vcx xtap0_bfp xtap0_efp gnd npn13g2 nx=2
Xtap0_xqfn vcx xtap0_bfn xtap0_efn gnd npn13g2 nx=2
X2 well_50_46_15_28 vsh gnd rppd l=0.5u w=5u b=0
X3 vsl well_70_36_n17_31 gnd rppd l=0.5u w=5u b=0
X4 dn0 well_50_46_15_28 xtap0_c1 gnd npn13g2 nx=4
X5 dp0 well_70_36_n17_31 xtap0_c1 gnd npn13g2 nx=4
X6 xtap0_c1 xtap0_efp emitter___ gnd npn13g2 nx=4
X7 emitter___ tail0a gnd rsil l=2u w=2u
X8 gp1 xtap1_bfp gnd rppd l=0.5u w=5u b=0
X9 gn1 xtap1_bfn gnd rppd l=0.5u w=5u b=0
Xtap1_xqfp vcx xtap1_bfp xtap1_efp gnd npn13g2 nx=2
Xtap1_xqfn vcx xtap1_bfn xtap1_efn gnd npn13g2 nx=2
X10 well_172_56_15_28 qa1 gnd rppd l=0.5u w=5u b=0
X11 qb1 well_212_76_15_28 gnd rppd l=0.5u w=5u b=0
X12 dp1 well_172_56_15_28 xtap1_c2 gnd npn13g2 nx=6
X13 dn1 well_212_76_15_28 xtap1_c2 gnd npn13g2 nx=6
X14 gp2 xtap2_bfp gnd rppd l=0.5u w=5u b=0
X15 gn2 xtap2_bfn gnd rppd l=0.5u w=5u b=0
Xtap2_xqfp vcx xtap2_bfp xtap2_efp gnd npn13g2 nx=2
Xtap2_xqfn vcx xtap2_bfn xtap2_efn gnd npn13g2 nx=2
X16 well_289_16_n17_31 vsh gnd rppd l=0.5u w=5u b=0
X17 well_334_86_15_28 vsl gnd rppd l=0.5u w=5u b=0
X18 dn2 well_289_16_n17_31 xtap2_c2 gnd npn13g2 nx=4
X19 dp2 well_334_86_15_28 xtap2_c1 gnd npn13g2 nx=4
X20 gp0 gnd cap_cmim l=17.82u w=17.82u
Cw0 dn0 gn0 1.68507e-15
Cw1 well_50_46_15_28 gnd 1.78477e-14
Cw2 xtap0_bfp gnd 2.1e-15
.ends strand_core
