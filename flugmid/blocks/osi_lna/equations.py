"""Small-signal equations of the OSI DCCC CG LNA, in the thesis forms and in the extended half-circuit form."""
import math

import numpy as np


def thesis_gain(gm1, gm3, load):
    """Av = (2 gm1 + gm3) RL/2 with RL the differential load (section 4.2.2), so RL/2 is one side's load."""
    return (2 * gm1 + gm3) * load


def thesis_rin(gm1, gds1, load):
    """Rin = (1/gm1)(1 + RL/2rds1), RL differential."""
    return (1 + load * gds1) / gm1


def half_circuit(op, coupling, bias, load, cload, frequency):
    """Nodal analysis of one half at one frequency with a differential drive of +1 on INP and -1 on INN.

    The gate of M1 sees Cgs to its own source, Cgd to the output, which swings with the stage gain, and
    Cgb, so the coupling ratio falls well below one. Returns the coupling ratios of both gates and the
    complex differential gain.
    """
    jw = 2j * math.pi * frequency
    cc1, cc3 = coupling
    g_bias = 1 / bias
    # unknowns: gate of M1, gate of M3, output
    matrix = np.zeros((3, 3), complex)
    source = np.zeros(3, complex)

    # gate of M1: C1 to INN (-1), Cgs to INP (+1), Cgd to OUTP, Cgb and the bias resistor to ground
    matrix[0] = [-jw * (cc1 + op["cgs1"] + op["cgd1"] + op["cgb1"]) - g_bias, 0, jw * op["cgd1"]]
    source[0] = -(jw * cc1 * -1 + jw * op["cgs1"] * 1)

    # gate of M3: C3 to INN, Cgs and Cgb to VDD, Cgd to OUTP
    matrix[1] = [0, -jw * (cc3 + op["cgs3"] + op["cgd3"] + op["cgb3"]) - g_bias, jw * op["cgd3"]]
    source[1] = -(jw * cc3 * -1)

    # output: M1 drain current, M3 drain current, load, capacitors
    out_cap = cload + op["cjd1"] + op["cjd3"]
    matrix[2] = [-op["gm1"] + jw * op["cgd1"], -op["gm3"] + jw * op["cgd3"],
                 -op["gds1"] - op["gds3"] - 1 / load - jw * (out_cap + op["cgd1"] + op["cgd3"])]
    source[2] = -(op["gm1"] + op["gmb1"] + op["gds1"])

    gate1, gate3, output = np.linalg.solve(matrix, source)
    return {"k1": abs(gate1), "k3": abs(gate3), "gain": output}
