"""Input-referred noise of the StrongARM slicer from its integration phase."""

import math

BOLTZMANN = 1.380649e-23
GAMMA = 1.0


def kelvin(celsius):
    return celsius + 273.15


def input_noise_rms(gm_input, integration_time, temperature_c, gm_others=0.0, gamma=GAMMA):
    """RMS noise at the slicer input, in V.

    While the tail integrates, every device that carries current onto x_p or
    x_n adds drain current noise of 4 k T gamma gm (one-sided), so over a time
    T the differential charge has a variance of 2 k T gamma T sum(gm), against
    a signal charge of gm v T for an input v. With the input pair alone
    (sum(gm) = 2 gm) that is v_n^2 = 4 k T gamma / (gm T). gm_others is the
    sum over the other devices on those nodes, both sides, such as the
    threshold pair. gamma is 1 for these short-channel FinFETs, an assumption
    stated with the figure.
    """
    values = (gm_input, integration_time, gm_others, gamma, temperature_c)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError("the noise estimate needs finite numbers")
    if gm_input <= 0 or integration_time <= 0 or gamma <= 0 or gm_others < 0:
        raise ValueError("gm and the integration time must be positive")
    temperature = kelvin(temperature_c)
    if temperature <= 0:
        raise ValueError(f"{temperature_c} C is below absolute zero")
    variance = 2 * BOLTZMANN * temperature * gamma * (2 * gm_input + gm_others) / (gm_input ** 2 * integration_time)
    return math.sqrt(variance)
