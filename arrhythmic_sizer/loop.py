"""Loop quantities that the cells are sized against."""

# feedback current of the dac, the plan's design value
I_DAC_A = 40e-6

# bias unit: the current fed to each cell's bias pin
UNIT_A = 10e-6

# integrating capacitance on each summing node, the plan's design value
C_INT_F = 1.6e-12

# converter bench tone: 0.5 V peak differential (M = 0.5) at 312.5 kHz
TONE_V = 0.5
TONE_HZ = 312.5e3


def transconductance(target):
    """Converter transconductance that puts full scale at the target's value."""
    return I_DAC_A / target.input.full_scale_v
