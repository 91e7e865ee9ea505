* made-up cells for tests/test_noise_share.py
.subckt top vdd vss out
xa out mid vss rppd w=1u
+ l=20u b=0
xb mid vss vss rhigh w=0.5u l=250u b=0
xm out out vdd vdd sg13_lv_pmos w=1u l=1u
xblk vdd vss out inner
.ends
.subckt inner vdd vss out
xq out out vss vss npn13G2 Nx=1
r1 out vss 1meg
.ends
