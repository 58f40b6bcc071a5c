"""Input-referred noise of the StrongARM slicer from its integration phase."""

import math

BOLTZMANN = 1.380649e-23
GAMMA = 1.0


def kelvin(celsius):
    return celsius + 273.15


def input_noise_rms(gm_input, integration_time, temperature_c, gm_threshold=0.0, gamma=GAMMA):
    """RMS noise at the slicer input, in V.

    While the tail integrates, each pair device adds drain current noise of
    4 k T gamma gm (one-sided). Over a time T the differential charge then has a
    variance of 2 k T gamma (2 gm + 2 gm_th) T against a signal charge of gm v T,
    so for the input pair alone v_n^2 = 4 k T gamma / (gm T). The threshold
    pair sits on the same nodes, so its noise adds as (1 + gm_th / gm). gamma
    is 1 for these short-channel FinFETs, an assumption stated with the figure.
    """
    values = (gm_input, integration_time, gm_threshold, gamma)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError("the noise estimate needs finite numbers")
    if gm_input <= 0 or integration_time <= 0 or gamma <= 0 or gm_threshold < 0:
        raise ValueError("gm and the integration time must be positive")
    temperature = kelvin(temperature_c)
    if temperature <= 0:
        raise ValueError(f"{temperature_c} C is below absolute zero")
    variance = 4 * BOLTZMANN * temperature * gamma / (gm_input * integration_time) * (1 + gm_threshold / gm_input)
    return math.sqrt(variance)
