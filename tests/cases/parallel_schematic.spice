* the schematic of parallel_extracted.spice, with the tail drawn source first
.subckt cell a b tail vg vss
XMTAIL vss vg tail vss sg13_hv_nmos w=10u l=0.45u ng=2
XMA a vg vss vss sg13_hv_nmos w=2u l=0.45u
XMB b vg vss vss sg13_hv_nmos w=4u l=0.45u
.ends cell
