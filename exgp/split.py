"""the split of a kit's development sets by cell into a choosing half and a held-out half, with a seed of its
own, the same at every corner, so that the side states of one pin and sense, which share their points, and a
cell's prior at another corner stay on one side"""
import numpy as np

from .kit import cell_names, flavour_of, flavours, kind_of, kit_of

CHOOSING, HELD_OUT = "choosing", "held-out"


class SplitError(Exception):
    pass


def halves(cells, seed):
    """cell name -> CHOOSING or HELD_OUT. The cell kinds are put in an order drawn with the seed; the first
    flavour of the kit chooses on the first half of that order and the second flavour on the other half, so that
    every kind has cells in both halves when the kit has two flavours or more; a further flavour draws its half
    afresh. Within a flavour the choosing half has n // 2 of its n kinds."""
    cells = sorted(set(cells))
    if not cells:
        raise SplitError("no cell to split")
    kits = {kit_of(cell) for cell in cells}
    if len(kits) != 1:
        raise SplitError(f"cells of more than one kit: {', '.join(sorted(kits))}")
    kit = kits.pop()
    by_flavour = {}
    for cell in cells:
        by_flavour.setdefault(flavour_of(cell), {})[kind_of(cell)] = cell
    rng = np.random.default_rng(seed)
    kinds = sorted({kind_of(cell) for cell in cells})
    order = [kinds[k] for k in rng.permutation(len(kinds))]
    result = {}
    for number, flavour in enumerate(flavour for flavour in flavours(kit) if flavour in by_flavour):
        present = [kind for kind in order if kind in by_flavour[flavour]]
        half = len(present) // 2
        if number == 0:
            choosing = present[:half]
        elif number == 1:
            rest = [kind for kind in order[len(order) // 2:] if kind in by_flavour[flavour]]
            choosing = (rest + [kind for kind in present if kind not in rest])[:half]
        else:
            choosing = [present[k] for k in rng.permutation(len(present))][:half]
        for kind, cell in by_flavour[flavour].items():
            result[cell] = CHOOSING if kind in choosing else HELD_OUT
    return result


def half_of(halves_of, name):
    """the half of an arc state or cell name"""
    cell = name.split("/", 1)[0]
    if cell not in halves_of:
        raise SplitError(f"{cell} is in neither half of the split")
    return halves_of[cell]


def of_config(config):
    """the split of every cell of the configuration, whichever cells a command runs, so that it is the same for
    every study and corner"""
    run = config["run"]
    return halves(cell_names(run["kit"], run["cells"], run["flavours"]), config["study"]["recall"]["split_seed"])
