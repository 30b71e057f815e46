"""Guard ring rule: a closed ring of substrate taps on VSS around every finger of the input pair."""

import sys

import klayout.db as db

# layer numbers of SG13G2 (drawing purpose 0, text 25)
ACTIV, GATPOLY, CONT, PSD, NWELL = 1, 5, 6, 14, 31
# metals and the cuts between them, Metal1 to TopMetal2
STACK = (8, 19, 10, 29, 30, 49, 50, 66, 67, 125, 126, 133, 134)
TEXT = 25
INPUTS = ("INP", "INN")
GROUND = "VSS"


class RingError(Exception):
    pass


def read_top(path, top_name, error=RingError):
    """The layout in path and its cell top_name; raises error where either cannot be had."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise error(f"{path}: cannot be read as a layout ({str(problem).splitlines()[0]})") from None
    top = layout.cell(top_name)
    if top is None:
        raise error(f"{path}: no cell {top_name}")
    return layout, top


def extract(path, top_name):
    layout, top = read_top(path, top_name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = lambda number, purpose=0: l2n.make_layer(layout.layer(number, purpose), f"{number}_{purpose}")
    activ, psd, nwell, poly, cont = layer(ACTIV), layer(PSD), layer(NWELL), layer(GATPOLY), layer(CONT)
    metals = [layer(number) for number in STACK]
    labels = [(metals[index], l2n.make_text_layer(layout.layer(number, TEXT), f"labels_{number}"))
              for index, number in enumerate(STACK) if index % 2 == 0]

    # n diffusion outside the wells, and the substrate taps
    ndiff = activ - psd - nwell
    gate = ndiff & poly
    sd = ndiff - gate
    tap = (activ & psd) - nwell
    for name, region in (("gate", gate), ("sd", sd), ("tap", tap)):
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": sd, "G": gate, "P": poly})

    for conductor in [sd, tap, poly, cont] + metals:
        l2n.connect(conductor)
    for low in (sd, tap, poly):
        l2n.connect(low, cont)
    l2n.connect(cont, metals[0])
    for low, high in zip(metals, metals[1:]):
        l2n.connect(low, high)
    for metal, text in labels:
        l2n.connect(metal, text)
    l2n.extract_netlist()
    return layout, l2n, top, sd, tap


def check(path, top_name):
    """One line per finding; raises RingError where the rule fails or cannot be judged."""
    # the layout must outlive the extraction that refers to it
    layout, l2n, top, sd, tap = extract(path, top_name)
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise RingError(f"{path}: {top.name} gave no circuit")
    # a net with two labels is named after both, such as "INP,VSS"
    nets = {}
    for net in circuit.each_net():
        labels = net.name.split(",") if net.name else []
        for label in labels:
            nets[label] = net
            if label in INPUTS + (GROUND,) and len(labels) > 1:
                others = ", ".join(other for other in labels if other != label)
                raise RingError(f"{path}: {label} is shorted to {others}")
    for name in INPUTS + (GROUND,):
        if name not in nets:
            raise RingError(f"{path}: no net labelled {name}")

    # the input pair is every n diffusion on the input nets
    pair = db.Region()
    for name in INPUTS:
        pair += l2n.shapes_of_net(nets[name], sd, True)
    if pair.is_empty():
        raise RingError(f"{path}: no transistor diffusion on {' or '.join(INPUTS)}")

    rings = []
    for polygon in tap.merged().each():
        for number in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(number))))
            if (pair - hole).is_empty():
                rings.append(polygon)
    if not rings:
        raise RingError(f"{path}: no closed ring of substrate taps encloses the input pair")

    tied = []
    for polygon in rings:
        # a point well inside the ring's own shape, not on its edge
        piece = polygon.decompose_trapezoids()[0].bbox().center()
        net = l2n.probe_net(tap, piece)
        if net is not None and net.expanded_name() == nets[GROUND].expanded_name():
            tied.append(polygon)
    if not tied:
        raise RingError(f"{path}: the ring around the input pair is not connected to {GROUND}")

    box = tied[0].bbox().to_dtype(l2n.internal_layout().dbu)
    return [f"{path}: closed ring of substrate taps on {GROUND} around the input pair",
            f"ring {box.width():.2f} um by {box.height():.2f} um, {pair.count()} diffusion shapes of"
            f" {' and '.join(INPUTS)} inside"]


def main(path, top_name):
    try:
        lines = check(path, top_name)
    except RingError as error:
        print(f"ring_check.py: FAIL {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"ring_check.py: {line}")
    print("ring_check.py: PASS")
    return 0


if __name__ == "__main__":
    arguments = globals()
    if "gds" not in arguments:
        print("ring_check.py: give -rd gds=...", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(arguments["gds"], arguments.get("top", "osi_lna")))
