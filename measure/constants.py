BAND_START = 0.7e9
NOISE_BAND_START = 0.9e9
BAND_CENTER = 1.8e9
BAND_STOP = 2.7e9

TONE = BAND_CENTER
SETTLED = 0.01

# bounds of the turnon and supply_off rows
TURN_ON_BOUND = 500e-9
SUPPLY_OFF = 5e-6

# the tran window opens at the turn-on bound after EN rises and holds the 176
# whole cycles of 1.8 GHz left in the 600 ns run, one kept for EN's delay
TONE_WINDOW_CYCLES = 175

T0 = 290.0
SOURCE_RESISTANCE = 50.0
PAD_LOSS_DB = 0.5

MIN_CYCLES = 3
SUPPLY_MATCH = 0.01

TWO_TONE_SPACING = 5e6
# at 1.8 GHz the tones are 359.5 and 360.5 periods of their spacing, so only
# a window of two periods holds every intermodulation line in whole cycles,
# and lines left out of the fit then cannot leak into the fitted ones
TWO_TONE_PERIODS = 2
COMPRESSION_CYCLES = 180

# the gate feeds are 20 kohm against about 2 pF
COUPLING_SETTLED = 40e-9
SETTLED_DRIFT_DB = 0.05
