"""Loop quantities that the cells are sized against."""

# feedback current of the dac, the plan's design value
I_DAC_A = 40e-6

# bias unit: the current fed to each cell's bias pin
UNIT_A = 10e-6

# loop delay and the modulation index at which the integrator's swing is set
DELAY_S = 4e-9
MODULATION = 0.5

# peak differential swing of the capacitor voltage, S Td (1 + M) with S = I_dac / C_int
SWING_V = 0.150

# integrating capacitance on each summing node, 1.6 pF for the swing above
C_INT_F = I_DAC_A * DELAY_S * (1 + MODULATION) / SWING_V

# g_c that gives K Td = pi/2 at the design point, as the plan rounds it (D8)
GC_MINIMUM_S = 0.63e-3

# converter bench tone: 0.5 V peak differential (M = 0.5) at 312.5 kHz
TONE_V = 0.5
TONE_HZ = 312.5e3


def transconductance(target):
    """Converter transconductance that puts full scale at the target's value."""
    return I_DAC_A / target.input.full_scale_v
