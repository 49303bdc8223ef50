import importlib.util
from pathlib import Path

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"


def load_generator():
    spec = importlib.util.spec_from_file_location("trim_dac", CIRCUITS / "trim_dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_is_the_generated_one():
    assert (CIRCUITS / "trim_dac.spice").read_text() == load_generator().netlist()


def test_binary_weights_and_unit_count():
    text = load_generator().netlist()
    for bit in range(6):
        assert sum(line.startswith(f"xm{bit}_") for line in text.splitlines()) == 2 ** bit
    assert sum(line.startswith("xmd") for line in text.splitlines()) == 50
    assert " m=" not in text
