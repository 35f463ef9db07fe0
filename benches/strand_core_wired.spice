* Strand core with estimated wiring
* A copy of the schematic core for the stability bench only. Extraction gives
* capacitance alone, so this copy carries the base wiring inductance that the
* stoppers were sized for. Devices and sizes must stay those of
* cells/strand_tap.spice and cells/strand_core.spice, which a test checks.
.subckt strand_core_wired gp0 gn0 gp1 gn1 gp2 gn2 dp0 dn0 dp1 dn1 dp2 dn2
+ vsh vsl qa1 qb1 tail0a tail0b tail1a tail1b tail2a tail2b vcx vef gnd

* taps, centre with the larger wire loads of its wider block
xtap0 gp0 gn0 dp0 dn0 vsh vsl tail0a tail0b vcx vef gnd strand_tap_wired nq=4 rw=2u rl=3u
xtap1 gp1 gn1 dp1 dn1 qa1 qb1 tail1a tail1b vcx vef gnd strand_tap_wired nq=6 rw=3u rl=2.2u
+ cc=69f ct=40f cd=56f
xtap2 gp2 gn2 dp2 dn2 vsh vsl tail2a tail2b vcx vef gnd strand_tap_wired nq=4 rw=3u rl=2.79u

* gate line capacitors
xcgp0 gp0 gnd cap_cmim w=17.82u l=17.82u
xcgn0 gn0 gnd cap_cmim w=17.82u l=17.82u
xcgp1 gp1 gnd cap_cmim w=17.82u l=17.82u
xcgn1 gn1 gnd cap_cmim w=17.82u l=17.82u
xcgp2 gp2 gnd cap_cmim w=17.82u l=17.82u
xcgn2 gn2 gnd cap_cmim w=17.82u l=17.82u

* drain line capacitors
xcdp0 dp0 gnd cap_cmim w=16.58u l=16.58u
xcdn0 dn0 gnd cap_cmim w=16.58u l=16.58u
xcdp1 dp1 gnd cap_cmim w=15.99u l=15.99u
xcdn1 dn1 gnd cap_cmim w=15.99u l=15.99u
xcdp2 dp2 gnd cap_cmim w=16.58u l=16.58u
xcdn2 dn2 gnd cap_cmim w=16.58u l=16.58u
.ends strand_core_wired

* The wire loads are the extracted core's own net capacitances, rounded.
.subckt strand_tap_wired gp gn dp dn qa qb tla tlb vcx vef gnd nq=4 rw=2u rl=1u
+ cc=55f ct=20f cd=46f

* follower base wiring, 50 pH ahead of the stoppers
lwfp gp wfp 50p
lwfn gn wfn 50p
xrsp wfp bfp gnd rppd w=5u l=0.5u
xrsn wfn bfn gnd rppd w=5u l=0.5u

* emitter followers and their sinks
xqfp vcx bfp efp gnd npn13G2 Nx=2
xqfn vcx bfn efn gnd npn13G2 Nx=2
xmfp efp vef gnd gnd sg13_hv_nmos w=20u l=1u ng=1
xmfn efn vef gnd gnd sg13_hv_nmos w=20u l=1u ng=1

* input pair and degeneration
xq1a c1 efp e1a gnd npn13G2 Nx={nq}
xq1b c1 efp e1b gnd npn13G2 Nx={nq}
xq2a c2 efn e2a gnd npn13G2 Nx={nq}
xq2b c2 efn e2b gnd npn13G2 Nx={nq}
xre1a e1a tla gnd rsil w={rw} l={rl}
xre1b e1b tlb gnd rsil w={rw} l={rl}
xre2a e2a tla gnd rsil w={rw} l={rl}
xre2b e2b tlb gnd rsil w={rw} l={rl}

* quad base wiring, 50 pH behind the local decoupling, then the stoppers
lwqa qa wqa 50p
lwqb qb wqb 50p
xrb3a wqa bq3a gnd rppd w=5u l=0.5u
xrb3b wqa bq3b gnd rppd w=5u l=0.5u
xrb5a wqa bq5a gnd rppd w=5u l=0.5u
xrb5b wqa bq5b gnd rppd w=5u l=0.5u
xrb4a wqb bq4a gnd rppd w=5u l=0.5u
xrb4b wqb bq4b gnd rppd w=5u l=0.5u
xrb6a wqb bq6a gnd rppd w=5u l=0.5u
xrb6b wqb bq6b gnd rppd w=5u l=0.5u

* steering quad
xq3a dn bq3a c1 gnd npn13G2 Nx={nq}
xq3b dn bq3b c1 gnd npn13G2 Nx={nq}
xq4a dp bq4a c1 gnd npn13G2 Nx={nq}
xq4b dp bq4b c1 gnd npn13G2 Nx={nq}
xq5a dp bq5a c2 gnd npn13G2 Nx={nq}
xq5b dp bq5b c2 gnd npn13G2 Nx={nq}
xq6a dn bq6a c2 gnd npn13G2 Nx={nq}
xq6b dn bq6b c2 gnd npn13G2 Nx={nq}

* local decoupling
xcqa qa gnd cap_cmim w=26u l=26u
xcqb qb gnd cap_cmim w=26u l=26u
xcvx vcx gnd cap_cmim w=26u l=26u

* wire capacitance
cwgp gp gnd 16f
cwgn gn gnd 16f
cwefp efp gnd 28f
cwefn efn gnd 28f
cwc1 c1 gnd {cc}
cwc2 c2 gnd {cc}
cwtla tla gnd {ct}
cwtlb tlb gnd {ct}
cwdp dp gnd {cd}
cwdn dn gnd {cd}
cwqa qa gnd 48f
cwqb qb gnd 48f
.ends strand_tap_wired
