# =============================================================================
# test_engen.py -- engen schematic against its generator
# =============================================================================

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def generator():
    spec = importlib.util.spec_from_file_location("engen", ROOT / "xschem/engen.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_schematic_is_the_generators_output():
    assert generator().schematic() == (ROOT / "xschem/engen.sch").read_text()


def test_engen_stays_within_its_device_count():
    devices = generator().devices
    assert 0 < len(devices) <= 256
    assert {kind for kind, *_ in devices} == {"n", "p"}


def test_every_device_carries_a_reason():
    assert all(reason.strip() for *_, reason in generator().devices)
