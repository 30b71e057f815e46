"""Input capacitance of the buffer's input device: the thesis formula against an ngspice operating point."""

from dataclasses import dataclass
from pathlib import Path

from flugmid import FlugmidError, equations, ngspice
from flugmid.kit import ihp_sg13g2 as kit

DEFAULT_WORK = "build/buffer"

# worked example of the thesis, in its own 90 nm process
THESIS_GAIN_DB = 3.0
THESIS_WIDTH = 40e-6
THESIS_LENGTH = 90e-9
THESIS_COX = 0.0117  # F/m2

# SG13G2 device and bias, the buffer's own 1 um fingers
GAIN_DB = THESIS_GAIN_DB
WIDTH_UM = 40.0
FINGERS = 40
LENGTH_UM = 0.13
VGS_V = 0.6
VDS_V = 0.6
TEMP_C = 27.0

OPERATING_VALUES = ("cgs", "cgsol", "cgd", "cgdol", "cgb", "ids", "gm")


@dataclass(frozen=True)
class Comparison:
    corner: str
    oxide: kit.GateOxide
    cox: float             # F/m2
    formula_cgs: float     # F
    formula_cgd: float
    formula_cin: float
    simulated: dict        # operating values, F, A and S

    @property
    def cgs(self):
        return self.simulated["cgs"] + self.simulated["cgsol"]

    @property
    def cgd(self):
        return self.simulated["cgd"] + self.simulated["cgdol"]

    @property
    def cgg(self):
        return self.cgs + self.cgd + self.simulated["cgb"]

    @property
    def cin(self):
        return equations.miller_input_capacitance(self.cgs, self.cgd, equations.voltage_ratio(GAIN_DB))


def thesis_example():
    return equations.buffer_input_capacitance(THESIS_COX, THESIS_WIDTH, THESIS_LENGTH,
                                              equations.voltage_ratio(THESIS_GAIN_DB))


def deck(corner):
    instance = kit.MOS_OSDI_INSTANCE[kit.NMOS]
    lines = [f"* buffer input device, {kit.NMOS} at {corner}, one operating point",
             f".lib {kit.corner_library('mos')} mos_{corner}",
             f".temp {TEMP_C:g}",
             f"vg g 0 {VGS_V:g}",
             f"vd d 0 {VDS_V:g}",
             f"xm d g 0 0 {kit.NMOS} w={WIDTH_UM:g}u l={LENGTH_UM:g}u ng={FINGERS}",
             "",
             ".control",
             "op"]
    lines += [f"let {name} = @n.xm.{instance}[{name}]" for name in OPERATING_VALUES]
    lines += ["print " + " ".join(OPERATING_VALUES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compare(corner="tt", folder=DEFAULT_WORK):
    """Formula and ngspice figures of the buffer device at one MOS corner; ngspice runs in FOLDER/CORNER."""
    oxide = kit.gate_oxide(kit.NMOS, corner)
    cox = equations.oxide_capacitance(oxide.relative_permittivity, oxide.thickness)
    width, length = WIDTH_UM * 1e-6, LENGTH_UM * 1e-6
    try:
        simulated = ngspice.run(deck(corner), Path(folder) / corner, want=OPERATING_VALUES)
    except ngspice.SimulationError as error:
        raise FlugmidError(f"buffer device at {corner}: {error}") from None
    return Comparison(
        corner=corner, oxide=oxide, cox=cox,
        formula_cgs=equations.gate_source_capacitance(cox, width, length),
        formula_cgd=equations.gate_drain_capacitance(cox, width, length),
        formula_cin=equations.buffer_input_capacitance(cox, width, length, equations.voltage_ratio(GAIN_DB)),
        simulated={name: simulated[name] for name in OPERATING_VALUES})


def _femto(value):
    return f"{value * 1e15:.2f}"


def _row(name, formula, label, simulated):
    difference = round((formula - simulated) * 1e15, 2) + 0.0
    return f"sg13g2 {name} {_femto(formula)} {label} {_femto(simulated)} difference {difference:+.2f}"


def lines(corner="tt", folder=DEFAULT_WORK):
    example = thesis_example()
    result = compare(corner, folder)
    simulated = result.simulated
    return [
        f"thesis cin_ff {_femto(example)} (GB {equations.voltage_ratio(THESIS_GAIN_DB):.3f} from"
        f" {THESIS_GAIN_DB:g} dB, W {THESIS_WIDTH * 1e6:g} um, L {THESIS_LENGTH * 1e6:g} um,"
        f" Cox {THESIS_COX * 1e3:g} fF/um2)",
        f"sg13g2 device {kit.NMOS} W {WIDTH_UM:g} um as {FINGERS} fingers, L {LENGTH_UM:g} um, {corner},"
        f" {TEMP_C:g} C, VGS {VGS_V:g} V, VDS {VDS_V:g} V, VSB 0 V, ID {simulated['ids'] * 1e3:.3f} mA,"
        f" gm {simulated['gm'] * 1e3:.2f} mS",
        f"sg13g2 cox_ff_um2 {result.cox * 1e3:.2f} (epsroxo {result.oxide.relative_permittivity:g},"
        f" toxo {result.oxide.thickness * 1e9:.5g} nm)",
        f"sg13g2 ngspice_ff cgs {_femto(simulated['cgs'])} cgsol {_femto(simulated['cgsol'])}"
        f" cgd {_femto(simulated['cgd'])} cgdol {_femto(simulated['cgdol'])} cgb {_femto(simulated['cgb'])}",
        _row("cin_ff", result.formula_cin, "ngspice_cgg", result.cgg),
        _row("cgs_ff", result.formula_cgs, "ngspice", result.cgs),
        _row("cgd_ff", result.formula_cgd, "ngspice", result.cgd),
        _row("cgs_cgd_ff", result.formula_cgs + result.formula_cgd, "ngspice_cgg", result.cgg),
        _row("cin_ff", result.formula_cin, "ngspice_cgs_cgd", result.cin),
    ]
