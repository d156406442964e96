* two-finger tail and a one-finger sink, as Magic writes them
.subckt cell a b tail vg vss
X0 tail vg vss vss sg13_hv_nmos w=5u l=0.45u ad=1p as=2p pd=3u ps=4u
X1 vss vg tail vss sg13_hv_nmos w=5u l=0.45u ad=2p as=1p pd=4u ps=3u
X2 a vg vss vss sg13_hv_nmos w=2u l=0.45u ad=1p as=1p pd=3u ps=3u
X3 b vg vss vss sg13_hv_nmos w=2u l=0.45u ad=1p as=1p pd=3u ps=3u
C0 tail vss 1f
.ends cell
