"""Small-signal equations of the OSI DCCC CG LNA, in the thesis forms and in the extended half-circuit form."""
import math

import numpy as np

# figures of M1 and M3 that the half circuit reads, in S and F
FIGURES = ("gm1", "gmb1", "gds1", "cgs1", "cgd1", "cgb1", "cjd1", "cjs1",
           "gm3", "gds3", "cgs3", "cgd3", "cgb3", "cjd3")


def _required(figures, names, circuit):
    missing = [name for name in names if name not in figures]
    if missing:
        raise KeyError(f"{circuit} without {', '.join(missing)}")
    return figures


def thesis_gain(gm1, gm3, load):
    """Av = (2 gm1 + gm3) RL/2 with RL the differential load (section 4.2.2), so RL/2 is one side's load."""
    return (2 * gm1 + gm3) * load


def thesis_rin(gm1, gds1, load):
    """Rin = (1/gm1)(1 + RL/2rds1), RL differential, so RL/2 is one side's load."""
    return (1 + load * gds1) / gm1


def half_circuit(figures, coupling, bias, load, cload, frequency):
    """Nodal analysis of one half at one frequency with a differential drive of +1 on INP and -1 on INN.

    The gate of M1 sees Cgs to its own source, Cgd to the output, which swings with the stage gain, and
    Cgb, so the coupling ratio falls well below one. Returns the coupling ratios of both gates, the complex
    differential gain and the complex differential input impedance.
    """
    op = _required(figures, FIGURES, "half circuit")
    jw = 2j * math.pi * frequency
    cc1, cc3 = coupling
    bias1, bias3 = bias

    # unknowns: gate of M1, gate of M3, output
    matrix = np.zeros((3, 3), complex)
    source = np.zeros(3, complex)

    # gate of M1: C1 to INN (-1), Cgs to INP (+1), Cgd to OUTP, Cgb and the bias resistor to ground
    matrix[0] = [-jw * (cc1 + op["cgs1"] + op["cgd1"] + op["cgb1"]) - 1 / bias1, 0, jw * op["cgd1"]]
    source[0] = -(jw * cc1 * -1 + jw * op["cgs1"] * 1)

    # gate of M3: C3 to INN, Cgs and Cgb to VDD, Cgd to OUTP
    matrix[1] = [0, -jw * (cc3 + op["cgs3"] + op["cgd3"] + op["cgb3"]) - 1 / bias3, jw * op["cgd3"]]
    source[1] = -(jw * cc3 * -1)

    # output: M1 drain current, M3 drain current, load, capacitors
    out_cap = cload + op["cjd1"] + op["cjd3"]
    matrix[2] = [-op["gm1"] + jw * op["cgd1"], -op["gm3"] + jw * op["cgd3"],
                 -op["gds1"] - op["gds3"] - 1 / load - jw * (out_cap + op["cgd1"] + op["cgd3"])]
    source[2] = -(op["gm1"] + op["gmb1"] + op["gds1"])

    gate1, gate3, output = np.linalg.solve(matrix, source)

    # INP feeds the source of M1, its Cgs and source junction, and C2 and C4 to the mirrored gates
    drain1 = op["gm1"] * (gate1 - 1) - op["gmb1"] + op["gds1"] * (output - 1)
    current = (-drain1 + jw * op["cgs1"] * (1 - gate1) + jw * op["cjs1"]
               + jw * cc1 * (1 + gate1) + jw * cc3 * (1 + gate3))
    return {"k1": abs(gate1), "k3": abs(gate3), "gain": output, "zin": 2 / current}


BOLTZMANN = 1.380649e-23


def thermal_density(temperature):
    """4 k T in J, the noise density of one ohm or one siemens over its resistance or conductance."""
    return 4 * BOLTZMANN * (temperature + 273.15)


def thesis_noise_factor(gamma):
    """F = 1 + gamma/2 of the ideal cross-coupled common-gate stage (section 4.2.2)."""
    return 1 + gamma / 2


def noise_half_circuit(figures, coupling, bias, load, cload, frequency, source, temperature):
    """Noise factor of the differential stage driven from a differential source resistance.

    The balun holds the pins' common mode at ground, so only the antisymmetric half of each source reaches
    the differential output. One half circuit then carries INP, both gates and OUTP, with INP loaded by half
    the source resistance. Each side's devices are independent sources, so the mirror side doubles their
    power. The figures must hold sid1 and sid3, the white drain noise current densities in A2/Hz.
    """
    op = _required(figures, (*FIGURES, "sid1", "sid3"), "noise half circuit")
    jw = 2j * math.pi * frequency
    cc1, cc3 = coupling
    bias1, bias3 = bias
    half = source / 2
    thermal = thermal_density(temperature)

    # unknowns: INP, gate of M1, gate of M3, output; rows sum the currents leaving each node
    matrix = np.zeros((4, 4), complex)
    drain = op["gm1"] + op["gmb1"] + op["gds1"]
    matrix[0] = [1 / half + drain + jw * (op["cgs1"] + op["cjs1"] + cc1 + cc3),
                 -op["gm1"] - jw * op["cgs1"] + jw * cc1, jw * cc3, -op["gds1"]]
    matrix[1] = [jw * (cc1 - op["cgs1"]), jw * (cc1 + op["cgs1"] + op["cgd1"] + op["cgb1"]) + 1 / bias1, 0,
                 -jw * op["cgd1"]]
    matrix[2] = [jw * cc3, 0, jw * (cc3 + op["cgs3"] + op["cgb3"] + op["cgd3"]) + 1 / bias3, -jw * op["cgd3"]]
    out_cap = cload + op["cjd1"] + op["cjd3"] + op["cgd1"] + op["cgd3"]
    matrix[3] = [-drain, op["gm1"] - jw * op["cgd1"], op["gm3"] - jw * op["cgd3"],
                 op["gds1"] + op["gds3"] + 1 / load + jw * out_cap]

    def output(injected):
        return np.linalg.solve(matrix, np.array(injected, complex))[3]

    # the source's EMF splits in two halves, and the output is twice the half circuit's
    driven = np.linalg.solve(matrix, np.array([1 / (2 * half), 0, 0, 0], complex))
    source_power = abs(2 * driven[3]) ** 2 * thermal * source
    contributions = {
        "M1": abs(output([1, 0, 0, -1])) ** 2 * op["sid1"],
        "M3": abs(output([0, 0, 0, 1])) ** 2 * op["sid3"],
        "RL": abs(output([0, 0, 0, 1])) ** 2 * thermal / load,
        "RB1": abs(output([0, 1, 0, 0])) ** 2 * thermal / bias1,
        "RB3": abs(output([0, 0, 1, 0])) ** 2 * thermal / bias3,
    }
    shares = {name: 2 * power / source_power for name, power in contributions.items()}
    return {"factor": 1 + sum(shares.values()), "shares": shares, "gain": driven[3] / driven[0]}
