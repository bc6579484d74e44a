import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = sorted((ROOT / "signoff").rglob("*.toml"))
CONFIGS = [path for path in CONFIGS if not path.name.endswith((".limits.toml", ".common.toml"))]
DECKS = sorted((ROOT / "benches").rglob("*.sp"))


def gmin(options):
    match = re.search(r"\bgmin\s*=\s*([0-9.eE+-]+)", options)
    return float(match.group(1)) if match else None


@pytest.mark.parametrize("path", CONFIGS, ids=lambda path: path.name)
def test_every_simulation_sets_gmin(path):
    config = tomllib.loads(path.read_text())
    included = config.get("include", [])
    parts = [config] + [tomllib.loads((ROOT / name).read_text()) for name in ([included] if isinstance(included, str) else included)]
    options = [part["spice"]["options"] for part in parts if "options" in part.get("spice", {})]
    assert len(options) == 1
    assert gmin(options[0]) == pytest.approx(1e-15)


@pytest.mark.parametrize("path", DECKS, ids=lambda path: path.name)
def test_every_deck_sets_gmin(path):
    options = " ".join(line for line in path.read_text().splitlines() if line.lower().startswith(".option"))
    assert gmin(options) == pytest.approx(1e-15)


def test_there_are_decks():
    assert DECKS


def test_gmin_reader_refuses_the_default():
    assert gmin("reltol=1e-4") is None
    assert gmin("gmin=1e-12") == pytest.approx(1e-12)


def test_both_blocks_the_crossings_and_the_estimator_have_a_configuration():
    assert {path.stem for path in CONFIGS if path.parent.name == "signoff"} == {"sar_register", "sar_bit_crossings", "sram8t",
                                                                               "estimator"}


def test_studies_are_outside_ci():
    studies = {str(path.relative_to(ROOT)) for path in CONFIGS if path.parent.name == "studies"}
    configs = re.search(r"^CONFIGS := (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    assert studies == {"signoff/studies/sar_bit_static.toml"}
    assert not studies & set(configs)
