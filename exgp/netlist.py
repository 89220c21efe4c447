import re

from .kit import flavour_of


class NetlistError(Exception):
    pass


def _subckt(text, name):
    match = re.search(r"^\.subckt\s+" + re.escape(name) + r"\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    return match.group(0) if match else None


def ports(text, name):
    body = _subckt(text, name)
    if body is None:
        raise NetlistError(f"subcircuit {name} not found")
    return body.splitlines()[0].split()[2:]


def _read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error})") from error


def extract(kit, cell):
    """the cell's subcircuit as the kit description says: from the kit's netlist of its flavour with the
    parasitic subcircuits it uses and the device changes its models need, or the extracted netlist as it is"""
    settings = kit.description["netlist"]
    path = kit.netlist(flavour_of(cell), cell)
    text = _read(path)
    body = _subckt(text, cell)
    if body is None:
        raise NetlistError(f"{path}: subcircuit {cell} not found")
    if "extracted" in settings:
        return body + "\n"

    # the parasitic subcircuits it instantiates, in order of first use
    names = []
    joined = re.sub(r"\n\+", " ", body)
    for line in joined.splitlines():
        if line[:1].lower() == "x":
            model = line.split()[-1]
            if model.startswith(settings["subcircuit_prefix"]) and model not in names:
                names.append(model)
    parts = []
    for name in names:
        part = _subckt(text, name)
        if part is None:
            raise NetlistError(f"{path}: subcircuit {name} used by {cell} not found")
        parts.append(part)
    parts.append(body)
    result = "\n\n".join(parts) + "\n"

    rename = settings["device_rename"]
    result = re.sub("^" + re.escape(rename["from"]), rename["to"], result, flags=re.M)
    for parameter in settings["drop_parameters"]:
        result = re.sub(r"[ \t]+" + re.escape(parameter) + r"=\S+", "", result, flags=re.I)
    return result
