# ----------------------------------------------------------------------
# test_netlists.py  no source inside the macro
# ----------------------------------------------------------------------
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["srvco_core", "srvco_bias", "srvco_bank", "srvco_var", "srvco_buf", "srvco_kick"]
NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS] + [
    ROOT / "spice" / "srvco.spice", ROOT / "spice" / "srvco_ind.spice",
    ROOT / "spice" / "srvco_choke.spice"]

# independent and controlled sources, behavioural sources, switches, XSPICE
SOURCE_PREFIXES = ("v", "i", "b", "e", "f", "g", "h", "s", "w", "a")


def elements(path):
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text or text[0] in "*.+":
            continue
        yield text


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_macro_has_no_source(path):
    assert path.is_file(), f"{path} missing: run make netlist"
    sources = [line for line in elements(path) if line[0].lower() in SOURCE_PREFIXES]
    assert not sources, f"{path.name}: {sources}"


def test_every_element_is_known():
    for path in NETLISTS:
        for line in elements(path):
            assert line[0].lower() in "xlr", f"{path.name}: unexpected element {line}"
