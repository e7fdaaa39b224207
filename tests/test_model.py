import pytest

from lo6g import model
from lo6g.model import ModelError

HEADER = "* slow_cold\n.lib models.lib mos_ss\n.option seed=1\n.temp -40\n.param vdd=1.08\n"


def search_output(code=27, error=0, cycles=3495, codes=range(64)):
    lines = [f"model_hz {index} {6.5e9 - 16e6 * index:.6f}" for index in codes]
    return "\n".join(lines + [f"code = {code}", f"error = {error}", f"cycles = {cycles}", ""])


@pytest.mark.parametrize("vdd, temperature, expected", [(1.2, 27, (1.32, 85.0)), (1.08, -40, (1.2, 27.0)),
                                                        (1.32, 85, (1.2, 27.0))])
def test_second_conditions(vdd, temperature, expected):
    assert model.second_conditions(vdd, temperature) == expected


def test_header_at_other_conditions():
    text = model.with_conditions(HEADER, 1.2, 27)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert "mos_ss" in text and "-40" not in text and "1.08" not in text


def test_header_without_temperature():
    with pytest.raises(ModelError, match=".temp once"):
        model.with_conditions("* corner\n.param vdd=1.2\n", 1.32, 27)


def test_search_read():
    frequencies, results = model.read_search(search_output())
    assert frequencies[0] == 6.5e9 and frequencies[63] == pytest.approx(6.5e9 - 16e6 * 63)
    assert results == {"code": 27, "error": 0, "cycles": 3495}


def test_search_with_a_code_missing():
    with pytest.raises(ModelError, match="at 63 codes"):
        model.read_search(search_output(codes=range(63)))


def test_search_without_its_code():
    text = search_output().replace("code = 27\n", "")
    with pytest.raises(ModelError, match="no code"):
        model.read_search(text)


@pytest.mark.parametrize("old, new", [("cycles = 3495", "cycles = many"), ("model_hz 5 ", "model_hz 5 x ")])
def test_search_garbled(old, new):
    with pytest.raises(ModelError, match="garbled"):
        model.read_search(search_output().replace(old, new))


def test_search_code_out_of_range():
    with pytest.raises(ModelError, match="code 64"):
        model.read_search(search_output(code=64))


def test_search_on_the_model(tmp_path):
    frequencies, results = model.search(model.ROOT / "tests" / "cases" / "model_typical.txt", tmp_path, 1.2, 27)
    nearest = min(range(64), key=lambda code: abs(frequencies[code] - 6e9))
    assert results["error"] == 0
    assert abs(frequencies[results["code"]] - 6e9) <= abs(frequencies[nearest] - 6e9) + 1.5625e6


def test_search_sources_missing(tmp_path):
    with pytest.raises(ModelError, match="no file"):
        model.search(model.ROOT / "tests" / "cases" / "model_typical.txt", tmp_path, 1.2, 27,
                     sources=(tmp_path / "none.sv",))
