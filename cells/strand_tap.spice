* Strand gain tap
* nq is the Nx of each of the two parallel HBTs at every pair and quad
* position: 4 for the outer taps (Nx 8 in all), 6 for the centre tap, so the
* centre tap runs at the same current density as the outer taps.
* rw and rl size the emitter degeneration of the input pair, one rsil per
* device. The a devices of both sides reach tail tla and the b devices tail
* tlb, so each half of the pair runs at the current that its own DAC legs
* give it.
.subckt strand_tap gp gn dp dn qa qb tla tlb vcx vef gnd nq=4 rw=2u rl=1u

* base stoppers, 40 ohm against the follower's negative input resistance
xrsp gp bfp gnd rppd w=5u l=0.5u
xrsn gn bfn gnd rppd w=5u l=0.5u

* emitter followers, 1.3 mA on Nx 2 (0.65 mA per Nx, near peak fT)
xqfp vcx bfp efp gnd npn13G2 Nx=2
xqfn vcx bfn efn gnd npn13G2 Nx=2

* follower sinks, ten times the bias block's 2u/1u reference
xmfp efp vef gnd gnd sg13_hv_nmos w=20u l=1u ng=1    $ one finger, so it extracts as one device, not ten
xmfn efn vef gnd gnd sg13_hv_nmos w=20u l=1u ng=1    $ one finger, so it extracts as one device, not ten

* input pair in two halves, a and b, one device a side in each
xq1a c1 efp e1a gnd npn13G2 Nx={nq}
xq1b c1 efp e1b gnd npn13G2 Nx={nq}
xq2a c2 efn e2a gnd npn13G2 Nx={nq}
xq2b c2 efn e2b gnd npn13G2 Nx={nq}

* emitter degeneration, sized in strand_core
xre1a e1a tla gnd rsil w={rw} l={rl}
xre1b e1b tlb gnd rsil w={rw} l={rl}
xre2a e2a tla gnd rsil w={rw} l={rl}
xre2b e2b tlb gnd rsil w={rw} l={rl}

* quad base stoppers, one a device
* Without them the outer quads, whose bases see about 50 pH of wiring ahead
* of the decoupling, oscillated near 110 GHz at ff, 3.6 V, -40 C.
xrb3a qa bq3a gnd rppd w=5u l=0.5u
xrb3b qa bq3b gnd rppd w=5u l=0.5u
xrb5a qa bq5a gnd rppd w=5u l=0.5u
xrb5b qa bq5b gnd rppd w=5u l=0.5u
xrb4a qb bq4a gnd rppd w=5u l=0.5u
xrb4b qb bq4b gnd rppd w=5u l=0.5u
xrb6a qb bq6a gnd rppd w=5u l=0.5u
xrb6b qb bq6b gnd rppd w=5u l=0.5u

* steering quad, qa high passes gp to dp without inversion
xq3a dn bq3a c1 gnd npn13G2 Nx={nq}
xq3b dn bq3b c1 gnd npn13G2 Nx={nq}
xq4a dp bq4a c1 gnd npn13G2 Nx={nq}
xq4b dp bq4b c1 gnd npn13G2 Nx={nq}
xq5a dp bq5a c2 gnd npn13G2 Nx={nq}
xq5b dp bq5b c2 gnd npn13G2 Nx={nq}
xq6a dn bq6a c2 gnd npn13G2 Nx={nq}
xq6b dn bq6b c2 gnd npn13G2 Nx={nq}

* local quad base decoupling, 1 pF each
xcqa qa gnd cap_cmim w=26u l=26u
xcqb qb gnd cap_cmim w=26u l=26u

* local follower collector decoupling
xcvx vcx gnd cap_cmim w=26u l=26u
.ends strand_tap
