# ==========================================================================
# common.py   helpers that several test files share
# ==========================================================================

import re

import klayout.db as db
import pytest

from murpacells import kit

DBU = 0.001


# --------------------------------------------------------------------------
# Kit model terms
# --------------------------------------------------------------------------

def kit_term(file, pattern, section=None):
    """One number from a kit model file, in the named .LIB section where given."""
    path = kit.models_path() / file
    if not path.is_file():
        pytest.fail(f"the kit has no {file}")
    text = path.read_text()
    if section:
        match = re.search(rf"(?ims)^\.lib\s+{section}\s*$(.*?)^\.endl", text)
        if not match:
            pytest.fail(f"{file} has no section {section}")
        text = match[1]
    match = re.search(pattern, text)
    if not match:
        pytest.fail(f"{file}: no match for {pattern}")
    return float(match[1])


# --------------------------------------------------------------------------
# Slit rule
# --------------------------------------------------------------------------

def region(boxes):
    found = db.Region()
    for box in boxes:
        found.insert(db.DBox(*box).to_itype(DBU))
    return found.merged()


def needs_slit(metal):
    """Slt.c as the kit's deck runs it: what is left after shrinking by 3 um and then by 12 um."""
    return not metal.sized(-3000).sized(-12000).is_empty()
