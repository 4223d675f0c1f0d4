# Synthetic out_i records for the overload recovery time, with the figure each must give

[record]                # uneven grid, 0.9 V common mode, tone and burst as in the overload bench
length      = 20e-6
points      = 8000
tone        = 6.4e6
level       = 0.05
phase       = 0.3
burst       = [4e-6, 14e-6]
burst_tone  = 5.4e6
burst_level = 1.8

# tone excess k exp(-t / tau) after the burst; over a centred window of
# w = 8 cycles the envelope excess is k exp(-t / tau) sinh(a) / a with
# a = w / (2 tau), so it falls to 1 dB at tau ln(k sinh(a) / (a (10^0.05 - 1)))
[decay]
excess      = 3.0
tau         = 0.5e-6
recovery_us = 1.7251

# a step of 3 dB up and one of 3 dB down, 1 us each, ending 1 us and 3 us after
# the burst; the later one decides, and the window fraction f left inside it
# when the envelope is 1 dB off is (10^0.05 - 1) / (10^0.15 - 1) up and
# (1 - 10^-0.05) / (1 - 10^-0.15) down, so recovery = 3 us + w (0.5 - f)
[steps]
offsets_db    = [3.0, -3.0]
ends          = [1e-6, 3e-6]
length        = 1e-6
later_up_us   = 3.2553
later_down_us = 3.1596

# after the burst the tone stays at half its level
[halved]
ratio = 0.5

# after the burst an oscillation at 4.3 MHz of twice the tone's level sets in
[oscillation]
frequency = 4.3e6
level     = 0.1
