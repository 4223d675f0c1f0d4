# Synthetic sweeps and waveforms for kirq.measure, with the figure each must give

[grid]                  # frequency points of the sweeps (Hz)
start  = 4.0e6
step   = 0.4e6
points = 13

[lopsided_peak]         # gain falls in dB/Hz on either side of the peak
peak        = 6.0e6
slope_below = 6e-6
slope_above = 2e-6
centre      = 6.5e6

[ripple]                # gain rises 1 dB per MHz from 0 dB at the zero
zero      = 5e6
ripple_db = 2.0

[tilt]                  # gain rises 0.75 dB per MHz above the zero, so 1.5 dB over the band
zero    = 5e6
db_mhz  = 0.75
tilt_db = 1.5

[image_rejection]       # image rises 1 dB per MHz from its level at the start
level_db = -50
start    = 5.4e6

[supply_rejection]      # supply gain falls 1 dB per 100 kHz from its peak
peak_db      = -40
centre       = 6.4e6
hz_per_db    = 1e5
rejection_db = 40

[input_noise]           # output noise in V/rtHz, linear gain, input noise in nV/rtHz
noise     = 100e-9
gain      = 0.5
input_nv  = 200

[tones]                 # two tones on an uneven grid over 5 us
length             = 5e-6
points             = 2000
sparse_points      = 200
levels             = [0.3, 0.03]
window             = [2.5e-6, 5e-6]
short_stop         = 4.9e-6
trim               = [6.4e6, 8.4e6]
image              = [6.8e6, 6.0e6]
amplitude          = 0.3
ratio_db           = 20
image_rejection_db = -20
