import pytest

from kobus import sim

HEADER = """* ss
.lib models/cornerMOSlv.lib mos_ss
.option seed=1
.temp 110
.param vdd=1.14
"""


def test_header_at_a_crossing_keeps_everything_but_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    lines = sim.header_at_temperature(header, -40).splitlines()
    assert ".temp -40" in lines and ".temp 110" not in lines
    assert [line for line in lines if not line.startswith(".temp")] == \
        [line for line in HEADER.splitlines() if not line.startswith(".temp")]


@pytest.mark.parametrize("text", [HEADER.replace(".temp 110\n", ""), HEADER + ".temp 25\n"])
def test_header_without_one_temperature_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(sim.SimulationError):
        sim.header_at_temperature(header, -40)
