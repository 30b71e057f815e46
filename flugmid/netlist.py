"""SPICE netlist of a block, rendered from its Jinja2 template and the sizes."""

import os
import tempfile
from collections import Counter
from pathlib import Path

import jinja2
from jinja2 import nodes

from flugmid import FlugmidError
from flugmid.blocks import load_block
from flugmid.sizes import Device


def _number(value):
    return f"{value:.10g}"


def device_line(device):
    """Model and parameters of one instance, as the kit's subcircuits take them."""
    if not isinstance(device, Device):
        raise FlugmidError(f"the device filter needs a device of the sizes file, not {device!r}")
    size = f"w={_number(device.w)}u l={_number(device.l)}u"
    if device.kind == "mos":
        return f"{device.model} {size} ng={device.ng}"
    if device.kind == "resistor":
        return f"{device.model} {size} b=0"
    return f"{device.model} {size}"


def _shown(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(Path.cwd().resolve())
    except ValueError:
        return path


def _environment(template):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(Path(template).parent)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        autoescape=False,
    )
    environment.filters["device"] = device_line
    return environment


def used_devices(environment, template):
    """Count each d.NAME (or d['NAME']) that the template refers to."""
    source = Path(template).read_text(encoding="utf-8")
    tree = environment.parse(source, name=Path(template).name)
    used = Counter()
    for node in tree.find_all((nodes.Getattr, nodes.Getitem)):
        if isinstance(node.node, nodes.Name) and node.node.name == "d":
            if isinstance(node, nodes.Getattr):
                used[node.attr] += 1
            elif isinstance(node.arg, nodes.Const):
                used[node.arg.value] += 1
    return used


def render(sizes, template, sizes_path=None):
    """Return the netlist text, or raise FlugmidError naming the template or the sizes file."""
    template = Path(template)
    shown = _shown(template)
    environment = _environment(template)

    try:
        used = used_devices(environment, template)
    except FileNotFoundError:
        raise FlugmidError(f"{shown}: no such file") from None
    except OSError as error:
        raise FlugmidError(f"{shown}: cannot be read ({error})") from None
    except jinja2.TemplateSyntaxError as error:
        raise FlugmidError(f"{shown}: line {error.lineno}: {error.message}") from None

    # every device of the sizes placed exactly once, so the layout drawn
    # from the same sizes matches the netlist
    problems = []
    for name, count in sorted(used.items()):
        if name not in sizes.devices:
            problems.append(f"{shown}: d.{name}: no such device in {sizes.path}")
        elif count > 1:
            problems.append(f"{shown}: d.{name}: placed {count} times, but a device of the sizes"
                            " file must be placed once")
    for name in sizes.devices:
        if name not in used:
            problems.append(f"{sizes.path}: devices.{name}: not placed by {shown}")
    if problems:
        raise FlugmidError(*problems)

    try:
        return environment.get_template(template.name).render(
            d=sizes.devices, sizes_path=str(sizes_path or sizes.path))
    except jinja2.TemplateError as error:
        line = f"line {error.lineno}: " if getattr(error, "lineno", None) else ""
        raise FlugmidError(f"{shown}: {line}{error.message}") from None


def write(text, out):
    """Write through a temporary file in the same folder, so a failed run leaves the old file."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, out)
    except BaseException:
        os.unlink(temporary)
        raise


def build(sizes, out, sizes_path=None, template=None):
    if template is None:
        template = load_block(sizes.cell, where=f"{sizes.path}: cell").TEMPLATE
    write(render(sizes, template, sizes_path), out)
