# Whole circuit in the bench harness

from pathlib import Path

from measure.ngshared import Session

ROOT = Path(__file__).resolve().parent.parent


def harness_deck(title, header, netlist, sources, levels=("tsuga_quad.spice",),
                 harness="harness.spice"):
    """Return the whole circuit in a bench harness, with the bench's own sources.

    levels names the files of the levels above the leaf cells, lowest first.
    """
    return [f"* {title}",
            f".include {header}",
            f".include {netlist}",
            *(f".include {ROOT / 'spice' / level}" for level in levels),
            f".include {ROOT / 'bench' / harness}",
            *sources,
            ".end"]


def start_session():
    """Return an ngspice session with the kit's compatibility settings, before any circuit."""
    session = Session()
    for setting in ("ng_nomodcheck", "norefvalue", "ngbehavior=hsa"):
        session.command(f"set {setting}")
    return session
