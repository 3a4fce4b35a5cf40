* two kit MOSFETs in a block, and one outside the kit
.subckt pair vdd vss in out
Xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ pull-down
Xp out in mid vdd sg13_hv_pmos w=2u
+ l=0.45u ng=1  ; continued line
Xq vdd in out vss npn13G2 Nx=1
.ends

vsup top 0 1.8
xblock top 0 a b pair
