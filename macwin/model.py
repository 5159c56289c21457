"""MACWIN cascade model"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0

# RF port, differential
REFERENCE_OHM = 100.0


class ModelError(Exception):
    pass


def db10(ratio):
    if not ratio > 0:
        raise ModelError(f"power ratio of {ratio!r} has no decibel value")
    return 10.0 * math.log10(ratio)


def db20(ratio):
    if not ratio > 0:
        raise ModelError(f"voltage ratio of {ratio!r} has no decibel value")
    return 20.0 * math.log10(ratio)


def evenly_phased(values, least=8):
    """Complex values at evenly spaced LO phases, refused if too few to resolve a cycle."""
    values = np.asarray(values, dtype=complex)
    if values.ndim != 1 or values.size < least:
        raise ModelError(f"{values.size} LO phases, fewer than {least}")
    if not np.all(np.isfinite(values)):
        raise ModelError("a non-finite value among the LO phases")
    return values


# Gain

def conversion_transconductance(transconductance_by_phase):
    """Conversion transconductance in S.

    The first Fourier coefficient of the transconductance G(phi), from the
    gates to a shorted mix port, over one LO period. A square wave between
    +G and -G gives 2G/pi.
    """
    transconductance = evenly_phased(transconductance_by_phase)
    phase = 2.0 * np.pi * np.arange(transconductance.size) / transconductance.size
    return float(abs(np.mean(transconductance * np.exp(-1j * phase))))


def load_impedance(impedance_by_phase):
    """Magnitude of the mix port's impedance at the IF in ohm, from its admittance averaged over the LO cycle."""
    admittance = np.mean(1.0 / evenly_phased(impedance_by_phase))
    if admittance == 0:
        raise ModelError("the mix port has no load admittance")
    return float(abs(1.0 / admittance))


def conversion_gain(lna_gain, transconductance_siemens, load_ohm, buffer_gain):
    """Voltage conversion gain, IF over RF at the LNA pins, both differential.

        A = A_lna * G_c * |Z_load| * A_buffer
    """
    for name, value in (("LNA gain", lna_gain), ("conversion transconductance", transconductance_siemens),
                        ("load", load_ohm), ("buffer gain", buffer_gain)):
        if not value > 0:
            raise ModelError(f"{name} of {value!r}")
    return lna_gain * transconductance_siemens * load_ohm * buffer_gain


# Noise

def noise_factor(output_noise, source_noise, kelvin, signal_share=1.0):
    """Noise factor referred to a 290 K source.

    output_noise is the whole noise density at the output and source_noise
    the part of it that the source makes at the simulation's temperature,
    both in V^2/Hz. The source's noise is taken out at that temperature and
    put back at 290 K:

        F = (N_total - N_source(T) + N_source(290 K)) / (s * N_source(290 K))

    where s is the share of the source's noise that arrives with the signal,
    1 for DSB (signal in both sidebands) and the signal sideband's share for
    SSB.
    """
    if not kelvin > 0:
        raise ModelError(f"temperature of {kelvin!r} K")
    if not source_noise > 0:
        raise ModelError(f"source noise of {source_noise!r} V^2/Hz")
    if not 0 < signal_share <= 1:
        raise ModelError(f"signal share of {signal_share!r}")

    # Allow rounding only, since a stage cannot take away the source's noise
    added = output_noise - source_noise
    if added < -1e-6 * source_noise:
        raise ModelError(f"output noise {output_noise:.4g} V^2/Hz is below the source's own {source_noise:.4g} V^2/Hz")
    source_at_reference = source_noise * REFERENCE_KELVIN / kelvin
    return (max(added, 0.0) + source_at_reference) / (signal_share * source_at_reference)


def cascade_output_noise(gate_noise, mixer_gain, mixer_output_noise):
    """Noise density at the IF output in V^2/Hz.

    gate_noise holds the front end's noise at the transconductor gates in
    each sideband, and mixer_gain the voltage gain from the gates to the IF
    output in the same sidebands. The mixer and buffer add their own output
    noise, averaged over the LO cycle.

        N_out = sum over sidebands of N_gate * A_mixer^2 + N_mixer
    """
    if len(gate_noise) != len(mixer_gain) or not gate_noise:
        raise ModelError(f"{len(gate_noise)} gate noise densities for {len(mixer_gain)} sideband gains")
    if mixer_output_noise < 0 or any(noise < 0 for noise in gate_noise):
        raise ModelError("a negative noise density")
    return sum(noise * gain ** 2 for noise, gain in zip(gate_noise, mixer_gain)) + mixer_output_noise


def dsb_noise_figure_db(gate_noise, gate_source_noise, mixer_gain, mixer_output_noise, kelvin):
    """DSB noise figure in dB, referred to a 290 K source.

    gate_source_noise is the source's part of gate_noise in each sideband.
    The signal lies in both sidebands, so the source's noise from both is
    the reference.
    """
    total = cascade_output_noise(gate_noise, mixer_gain, mixer_output_noise)
    source = cascade_output_noise(gate_source_noise, mixer_gain, 0.0)
    return db10(noise_factor(total, source, kelvin))


def ssb_noise_figure_db(gate_noise, gate_source_noise, mixer_gain, mixer_output_noise, kelvin, signal=0):
    """SSB noise figure in dB, with the signal in the sideband at index signal."""
    total = cascade_output_noise(gate_noise, mixer_gain, mixer_output_noise)
    source = cascade_output_noise(gate_source_noise, mixer_gain, 0.0)
    share = gate_source_noise[signal] * mixer_gain[signal] ** 2 / source
    return db10(noise_factor(total, source, kelvin, share))


# Third-order distortion

def intercept_amplitude(input_amplitude, fundamental, third_order):
    """Input third-order intercept in V peak a tone, from one two-tone level.

    The products rise 3 dB for every dB of input, so
        A_IIP3 = A_in * sqrt(A_fundamental / A_third)
    """
    for name, value in (("input", input_amplitude), ("fundamental", fundamental),
                        ("third-order product", third_order)):
        if not value > 0:
            raise ModelError(f"two-tone {name} amplitude of {value!r}")
    if third_order >= fundamental:
        raise ModelError("the third-order product is not below the fundamental, so the run is compressed")
    return input_amplitude * math.sqrt(fundamental / third_order)


def cascaded_intercept(stages):
    """Input intercept of a cascade in V, from (voltage gain, input intercept in V) a stage.

    The stages' third-order terms add in voltage, each referred to the input
    through the gain ahead of it:

        1 / A^2 = 1 / A_1^2 + G_1^2 / A_2^2 + (G_1 G_2)^2 / A_3^2 + ...
    """
    if not stages:
        raise ModelError("a cascade of no stages")
    ahead = 1.0
    inverse_square = 0.0
    for gain, intercept in stages:
        if not gain > 0 or not intercept > 0:
            raise ModelError(f"stage of gain {gain!r} and intercept {intercept!r} V")
        inverse_square += (ahead / intercept) ** 2
        ahead *= gain
    return 1.0 / math.sqrt(inverse_square)


def dbm(amplitude, reference_ohm=REFERENCE_OHM):
    """Power in dBm of a sine of peak amplitude V across reference_ohm."""
    if not amplitude > 0:
        raise ModelError(f"amplitude of {amplitude!r} V")
    return db10(amplitude ** 2 / (2.0 * reference_ohm) / 1e-3)


def amplitude_from_dbm(power_dbm, reference_ohm=REFERENCE_OHM):
    return math.sqrt(2.0 * reference_ohm * 1e-3 * 10.0 ** (power_dbm / 10.0))


# Large signals

def cubic_stage(signal, gain, intercept):
    """A memoryless odd cubic stage with voltage gain and input intercept in V.

        y = G (x - 4 x^3 / (3 A^2))

    which gives the intercept A for two small tones.
    """
    if not gain > 0 or not intercept > 0:
        raise ModelError(f"stage of gain {gain!r} and intercept {intercept!r} V")
    signal = np.asarray(signal, dtype=float)
    return gain * (signal - 4.0 * signal ** 3 / (3.0 * intercept ** 2))


def compressed_gain(stages, amplitude):
    """Voltage gain of the cascade for one tone of peak amplitude in V.

    Each cubic stage passes the fundamental with G (1 - A^2 / A_IIP3^2),
    where A is the tone at its input. The result is only meaningful while
    every stage stays short of its peak, near 0.58 A_IIP3.
    """
    if not amplitude > 0:
        raise ModelError(f"amplitude of {amplitude!r} V")
    tone = amplitude
    for gain, intercept in stages:
        tone = gain * tone * (1.0 - (tone / intercept) ** 2)
        if not tone > 0:
            raise ModelError(f"a stage is driven past its peak at {amplitude!r} V")
    return tone / amplitude
