"""The ideal transfer of the column, shared by every bench and the model."""

VCM = 1.0
VREFN = 0.75
VREFP = 1.25
BITS = 6
LSB = (VREFP - VREFN) / 2**BITS
INPUT_LOW = 0.5
INPUT_HIGH = 1.5
SUM_UNITS = 20


def ideal_sum(weights, inputs, unit_farads, sum_farads, vcm=VCM):
    """Charge-conservation voltage of the summing node after the transfer phase."""
    if len(weights) != len(inputs):
        raise ValueError(f"{len(weights)} weights for {len(inputs)} inputs")
    connected = sum(weight * unit_farads for weight in weights)
    charge = sum_farads * vcm + sum(weight * unit_farads * volts for weight, volts in zip(weights, inputs))
    return charge / (sum_farads + connected)


def full_scale(rows=16, unit_farads=1.0, sum_farads=SUM_UNITS):
    """Span of the summing node from every input low to every input high, all weights set."""
    high = ideal_sum([1] * rows, [INPUT_HIGH] * rows, unit_farads, sum_farads)
    low = ideal_sum([1] * rows, [INPUT_LOW] * rows, unit_farads, sum_farads)
    return high - low


def analog_code(volts):
    """Ideal analog code x; code k covers x from k to k + 1."""
    return (volts - VREFN) / LSB


def code_error(code, volts):
    """Distance in LSB from the centre of the bin of code to the ideal analog code."""
    return abs(code + 0.5 - analog_code(volts))
