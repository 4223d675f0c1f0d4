# Synthetic out_i records for the two-tone and compression measurements

[two_tones]             # uneven grid, 0.9 V common mode, window of whole cycles
length       = 6e-6
points       = 3000
window       = [1e-6, 6e-6]
short_stop   = 5.9e-6
tones        = [6.2e6, 6.6e6]
levels       = [0.15, 0.15]
uneven       = [0.2, 0.05]
products_dbc = [-65.0, -58.0]

# drive A0 exp(g t) through a gain that compresses as 1 / sqrt(1 + (a / knee)^2),
# which is 1 dB down at a = knee sqrt(10^0.1 - 1) = 0.50885 knee, reached at
# ln(0.50885 knee / A0) / g = 11.377 us, the output then being 0.45351 knee
[compression]
length        = 16e-6
points        = 20000
tone          = 6.4e6
start_level   = 0.01
growth_db_us  = 3.0
knee          = 1.0
span          = [3e-6, 16e-6]
seconds       = 11.377e-6
level         = 0.45351
