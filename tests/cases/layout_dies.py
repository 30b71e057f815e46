"""Stand-in for klayout that dies after writing the first records of its GDS."""
import sys

out = next(argument[len("out="):] for argument in sys.argv if argument.startswith("out="))
with open(out, "wb") as stream:
    stream.write(bytes([0x00, 0x06, 0x00, 0x02, 0x02, 0x58]))
sys.exit("layout_dies.py: stopped after the GDS header")
