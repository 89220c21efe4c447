import re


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


def extract(path, cell):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error})") from error
    body = _subckt(text, cell)
    if body is None:
        raise NetlistError(f"{path}: subcircuit {cell} not found")

    # the parasitic subcircuits it instantiates, in order of first use
    names = []
    joined = re.sub(r"\n\+", " ", body)
    for line in joined.splitlines():
        if line[:1].lower() == "x":
            model = line.split()[-1]
            if model.startswith("PM_") and model not in names:
                names.append(model)
    parts = []
    for name in names:
        part = _subckt(text, name)
        if part is None:
            raise NetlistError(f"{path}: subcircuit {name} used by {cell} not found")
        parts.append(part)
    parts.append(body)
    result = "\n\n".join(parts) + "\n"

    # the OSDI BSIM-CMG takes nfin, rejects w, and its instances start with N
    result = re.sub(r"^M", "N", result, flags=re.M)
    result = re.sub(r"[ \t]+W=\S+", "", result, flags=re.I)
    return result
