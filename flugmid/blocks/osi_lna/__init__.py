"""OSI DCCC CG LNA with its constant-gm reference, trim mirror and replica."""

from pathlib import Path

TEMPLATE = Path(__file__).with_name("osi_lna.spice.j2")
PORTS = ("INP", "INN", "OUTP", "OUTN", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "IREP", "VDD", "VSS")
