* made-up deck for tests/test_noise_share.py
.include cells.spice
xf vdd 0 out top
rsup vdd vs 10
.end
