# Sizing targets

SIGMA_TARGET = 0.012
SIGMA_LIMIT = 0.018
OVERDRIVE_MAX = 0.25
MARGIN_TT = 0.10
MARGIN_TT_TOLERANCE = 0.02
MARGIN_MIN = 0.05
LEFT_MIN = 0.0
BIAS_MAX = 6e-6
SINK_VOLTAGE = 0.8
SWITCH_L_MIN = 0.3

# Output stage
SWITCH_CURRENT = 504e-6
SWITCH_DROP_MAX = 0.050
SHIFTER_RATIO_MIN = 3.0
SHIFTER_STEP = 0.1
SHIFTER_STEP_RATIO_MIN = 2.0
DELAY_MAX = 100e-9
OFF_DELAY_MAX = 100e-9
ON_DIFFERENCE_MAX = 20e-9

# Gate rail
SINK_TOP_MAX = 3.3
# The extracted hbridge added about 6.5 mV to the 40 um switch's drop at ss_hot_high and ss_hot_low
BOTTOM_WIRING = 0.008
RAIL_SAG_MAX = 0.050
RAIL_BIAS_MAX = 1e-6

# Quiet rail
# The plan's filter time constant, so that a 10 ns step on vdd18 reaches the switch gates as a slow ramp
QUIET_TIME_CONSTANT_MIN = 1e-6
# Code pin at vdd18/2 to the MSB switch gate at half the rail, either edge
BUFFER_DELAY_MAX = 10e-9
# Current into the six closed switch gates under the 100 mV supply step, in LSB of 8 uA
QUIET_DISPLACEMENT_MAX = 0.05
