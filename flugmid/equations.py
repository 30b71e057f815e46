"""Cascade figures of a receiver chain and the Miller input capacitance of the buffer stage."""

import math

from flugmid import FlugmidError

VACUUM_PERMITTIVITY = 8.8541878128e-12  # F/m


def power_ratio(db):
    return 10 ** (db / 10)


def voltage_ratio(db):
    return 10 ** (db / 20)


def decibels(ratio):
    return 10 * math.log10(ratio)


def _checked(stages, figure):
    stages = list(stages)
    if not stages:
        raise FlugmidError("a cascade needs at least one stage")
    for index, (gain_db, value) in enumerate(stages, 1):
        if not math.isfinite(gain_db):
            raise FlugmidError(f"stage {index}: gain {gain_db} dB is not a finite number")
        if math.isnan(value):
            raise FlugmidError(f"stage {index}: {figure} is not a number")
    return stages


# link budget, equations (5) and (46) of "Inductorless wideband zero-IF receiver front-end for
# WiMAX/LTE", sections 2.1.2 and 4.2.2; (46) is written there with amplitudes and voltage gains
# squared, which is the power form below
def cascade_gain_db(gains_db):
    gains_db = list(gains_db)
    if not gains_db or not all(math.isfinite(gain) for gain in gains_db):
        raise FlugmidError(f"cannot add the gains {gains_db} dB")
    return sum(gains_db)


def friis_nf_db(stages):
    """Noise figure of a cascade of (gain_db, nf_db) stages, first stage first.

    F = F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) + ..., with power ratios.
    """
    stages = _checked(stages, "the noise figure")
    factor = 0.0
    gain = 1.0
    for index, (gain_db, nf_db) in enumerate(stages, 1):
        if not math.isfinite(nf_db):
            raise FlugmidError(f"stage {index}: noise figure {nf_db} dB is not a finite number")
        if nf_db < 0:
            raise FlugmidError(f"stage {index}: noise figure {nf_db:g} dB is below 0 dB")
        noise = power_ratio(nf_db)
        factor += noise if index == 1 else (noise - 1) / gain
        gain *= power_ratio(gain_db)
    return decibels(factor)


def cascade_iip3_dbm(stages):
    """Input IP3 of a cascade of (gain_db, iip3_dbm) stages, first stage first.

    1/IIP3 = 1/IIP3_1 + G1/IIP3_2 + G1 G2/IIP3_3 + ..., with power gains and IIP3 in mW.
    A stage of infinite IIP3 adds nothing, and a cascade of such stages is infinite.
    """
    stages = _checked(stages, "IIP3")
    inverse = 0.0
    gain = 1.0
    for index, (gain_db, iip3_dbm) in enumerate(stages, 1):
        if iip3_dbm == -math.inf:
            raise FlugmidError(f"stage {index}: IIP3 -inf dBm is no intercept point")
        if iip3_dbm != math.inf:
            inverse += gain / power_ratio(iip3_dbm)
        gain *= power_ratio(gain_db)
    return math.inf if inverse == 0 else -decibels(inverse)


# buffer input capacitance, equations (67) to (71) of the same thesis, section 6.2
def oxide_capacitance(relative_permittivity, thickness):
    """Cox in F/m2 of an oxide thickness in m."""
    if not relative_permittivity > 0 or not thickness > 0:
        raise FlugmidError(f"oxide of relative permittivity {relative_permittivity} and thickness"
                           f" {thickness} m: both must be positive")
    return VACUUM_PERMITTIVITY * relative_permittivity / thickness


def gate_source_capacitance(cox, width, length):
    """2/3 Cox W L, a saturated channel."""
    return 2 / 3 * cox * width * length


def gate_drain_capacitance(cox, width, length):
    """The overlap Cox W LD, with LD taken as a fifth of L."""
    return cox * width * length / 5


def miller_input_capacitance(cgs, cgd, gain):
    """Cin = (Cgs + Cgd GB)/2 of the buffer's input pair, GB its voltage gain."""
    return (cgs + cgd * gain) / 2


def buffer_input_capacitance(cox, width, length, gain):
    """Cin = Cgd (5/3 + GB/2), the Miller input capacitance with Cgs = 10/3 Cgd."""
    return gate_drain_capacitance(cox, width, length) * (5 / 3 + gain / 2)
