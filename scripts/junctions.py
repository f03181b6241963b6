#!/usr/bin/env python3
"""Write build/models/sprowl_junctions.spice from the kit: its p-well to deep n-well junction with rs = 0.

The kit's sky130_fd_pr__model__parasitic__diode_pw2dn carries a series resistance of 900e-12 per
unit area, which ngspice places behind an internal node. Between two signal nodes (a p-well on a
tap and the deep n-well on v2) round-off through that node gives microamps of false current, so the
copier's p-well junctions use this copy, sprowl_pw2dn, with rs = 0 and every other parameter as the
kit has it. The copy is made from $PDK_ROOT at build time and never committed.
"""

import os
import re
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "sky130A/libs.tech/combined/continuous/models_diodes.spice"
KIT_NAME = "sky130_fd_pr__model__parasitic__diode_pw2dn"
NAME = "sprowl_pw2dn"
TARGET = ROOT / "build" / "models" / "sprowl_junctions.spice"


class JunctionError(RuntimeError):
    pass


def junction_copy(kit_text):
    """The kit's pw2dn subcircuit renamed, with its series resistance set to zero."""
    match = re.search(rf"^\.subckt\s+{KIT_NAME}\b.*?^\.ends\s+{KIT_NAME}\s*$", kit_text,
                      flags=re.M | re.S | re.I)
    if not match:
        raise JunctionError(f"no subcircuit {KIT_NAME} in the kit's diode models")
    body = match.group(0)
    body, resistors = re.subn(r"^(\+\s*rs\s*=\s*)\{[^}]*\}", r"\g<1>0", body, flags=re.M | re.I)
    if resistors != 1:
        raise JunctionError(f"expected one rs line in {KIT_NAME}, found {resistors}")
    body = re.sub(r"\bdiodeint\b", "sprowl_pw2dn_model", body)
    body = body.replace(KIT_NAME, NAME)
    if "sprowl_pw2dn_model" not in body:
        raise JunctionError(f"{KIT_NAME} has no model card named diodeint")
    return (f"* {NAME}: the kit's {KIT_NAME} with rs = 0, written by scripts/junctions.py\n"
            f"* from {SOURCE}\n{body}\n")


def main(quiet=False):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        print("junctions: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        text = junction_copy((Path(kit) / SOURCE).read_text())
    except (OSError, JunctionError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    # Block runs in parallel threads call this before each deck: rewrite only a changed copy,
    # and by rename, so that no ngspice run reads a half-written file.
    if not TARGET.exists() or TARGET.read_text() != text:
        partial = TARGET.with_name(f"{TARGET.name}.{os.getpid()}.{threading.get_ident()}")
        partial.write_text(text)
        os.replace(partial, TARGET)
    if not quiet:
        print(TARGET.relative_to(ROOT), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
