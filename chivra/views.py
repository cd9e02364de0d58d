# ----------------------------------------------------------------------------
# chivra/views.py : pins of the delivered views against the top's ports
# ----------------------------------------------------------------------------
import re


class ViewError(ValueError):
    pass


def subckt_ports(text, name):
    """Ports of .subckt name, in order."""
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise ViewError(f"no .subckt {name}")


def lef_pins(text, macro):
    """Pin names of one macro in a LEF file."""
    match = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise ViewError(f"no MACRO {macro}")
    pins = re.findall(r"^\s*PIN\s+(\S+)\s*$", match.group(1), re.MULTILINE)
    for pin in pins:
        if not re.search(rf"^\s*END\s+{re.escape(pin)}\s*$", match.group(1), re.MULTILINE):
            raise ViewError(f"pin {pin} has no END")
    return pins


def mismatch(pins, ports):
    """Ports with no pin and pins with no port; both empty when the view is whole."""
    if len(set(pins)) != len(pins):
        raise ViewError("a pin is listed twice")
    return sorted(set(ports) - set(pins)), sorted(set(pins) - set(ports))
