* Strand gain tap
* nq is the Nx of each of the two parallel HBTs at every pair and quad
* position: 4 for the outer taps (Nx 8 in all), 6 for the centre tap, so the
* centre tap runs at the same current density as the outer taps (R1).
.subckt strand_tap gp gn dp dn qa qb tail vcx vef gnd nq=4

* follower base wiring, estimated
lwfp gp wfp 50p
lwfn gn wfn 50p

* base stoppers, 40 ohm against the follower's negative input resistance
xrsp wfp bfp gnd rppd w=5u l=0.5u
xrsn wfn bfn gnd rppd w=5u l=0.5u

* emitter followers, 1.3 mA on Nx 2 (0.65 mA per Nx, near peak fT)
xqfp vcx bfp efp gnd npn13G2 Nx=2
xqfn vcx bfn efn gnd npn13G2 Nx=2

* follower sinks, ten times the bias block's 2u/1u reference
xmfp efp vef gnd gnd sg13_hv_nmos w=20u l=1u ng=10
xmfn efn vef gnd gnd sg13_hv_nmos w=20u l=1u ng=10

* input pair, two separate devices per side for independent mismatch
xq1a c1 efp tail gnd npn13G2 Nx={nq}
xq1b c1 efp tail gnd npn13G2 Nx={nq}
xq2a c2 efn tail gnd npn13G2 Nx={nq}
xq2b c2 efn tail gnd npn13G2 Nx={nq}

* quad base wiring, estimated, behind the local decoupling
lwqa qa wqa 50p
lwqb qb wqb 50p

* steering quad, qa high passes gp to dp without inversion
xq3a dn wqa c1 gnd npn13G2 Nx={nq}
xq3b dn wqa c1 gnd npn13G2 Nx={nq}
xq4a dp wqb c1 gnd npn13G2 Nx={nq}
xq4b dp wqb c1 gnd npn13G2 Nx={nq}
xq5a dp wqa c2 gnd npn13G2 Nx={nq}
xq5b dp wqa c2 gnd npn13G2 Nx={nq}
xq6a dn wqb c2 gnd npn13G2 Nx={nq}
xq6b dn wqb c2 gnd npn13G2 Nx={nq}

* local quad base decoupling, 1 pF each
xcqa qa gnd cap_cmim w=26u l=26u
xcqb qb gnd cap_cmim w=26u l=26u

* local follower collector decoupling
xcvx vcx gnd cap_cmim w=26u l=26u

* wire capacitance, estimated
cwefp efp gnd 6f
cwefn efn gnd 6f
cwc1 c1 gnd 5f
cwc2 c2 gnd 5f
cwtail tail gnd 10f
cwdp dp gnd 8f
cwdn dn gnd 8f
.ends strand_tap
